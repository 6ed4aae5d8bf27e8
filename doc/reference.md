# outrig_ref

<!-- begin reference: written by python -m outrig.study.reference --write -->
Written by `make reference-study` on commit 4d06a80 with uncommitted changes.

### Hand check

| figure at tt, 27 C | by hand | simulated | error |
|---|---|---|---|
| PTAT branch, V_T ln 8 / R1, uA | 0.984 | 0.986 | +0.2% |
| V_BE/R branch, V_EB / R2, uA | 0.993 | 0.992 | -0.0% |
| source output, uA | 0.988 | 1.005 | +1.7% |

| corner | PTAT branch, -40 C to 125 C, uA | V_BE/R branch, -40 C to 125 C, uA |
|---|---|---|
| tt | 0.788 to 1.231 | 1.173 to 0.732 |
| ss | 0.716 to 1.119 | 1.068 to 0.666 |
| ff | 0.892 to 1.393 | 1.326 to 0.829 |

### Operating points

| point | source output, uA | sink output, uA | own VDD current, uA | PTAT branch, uA | V_BE/R branch, uA | least saturation margin, V (device) |
|---|---|---|---|---|---|---|
| tt, -40 C | 1.001 | 1.008 | 4.518 | 0.788 | 1.173 | 0.804 (MA2) |
| tt, 27 C | 1.005 | 1.014 | 4.987 | 0.986 | 0.992 | 0.586 (MA2) |
| tt, 125 C | 0.993 | 1.004 | 5.534 | 1.231 | 0.732 | 0.259 (MA2) |
| ss, -40 C | 0.910 | 0.917 | 4.098 | 0.716 | 1.068 | 0.822 (MA2) |
| ss, 27 C | 0.914 | 0.922 | 4.524 | 0.896 | 0.903 | 0.605 (MA2) |
| ss, 125 C | 0.903 | 0.913 | 5.021 | 1.119 | 0.666 | 0.279 (MA2) |
| ff, -40 C | 1.131 | 1.140 | 5.118 | 0.892 | 1.326 | 0.784 (MA2) |
| ff, 27 C | 1.137 | 1.148 | 5.652 | 1.117 | 1.122 | 0.564 (MA2) |
| ff, 125 C | 1.124 | 1.136 | 6.269 | 1.393 | 0.829 | 0.235 (MA2) |

### Headroom

At ss and -40 C (pnp_05v5 V_EB 0.80 V, nMOS 10/15 V_GS 1.04 V, pMOS 16/9 V_SG 1.32 V), a plain stack of a pMOS mirror, an nMOS pair and the pnp units leaves 0.14 V of the 3.3 V supply.

| device | role | margin at ss, -40 C, V | margin at ff, 125 C, V |
|---|---|---|---|
| MP1 | PTAT source, single pnp | 1.011 | 1.375 |
| MP2 | PTAT source, eight pnp units | 1.012 | 1.376 |
| MN1A | level shift, gate of the V_BE/R follower | 1.168 | 0.820 |
| MN1B | level shift, balances MP2 with MP1 | 1.168 | 0.820 |
| MT1 | amplifier tail | 1.155 | 1.632 |
| MA1 | amplifier input, single pnp side | 0.874 | 0.333 |
| MA2 | amplifier input, eight-unit side | 0.822 | 0.235 |
| ML1 | amplifier load, diode | 0.913 | 0.661 |
| ML2 | amplifier load | 0.965 | 0.758 |
| M6 | second stage | 1.823 | 1.837 |
| MD | diode of the PTAT gate line | 1.128 | 0.799 |
| MN2 | V_BE/R follower | 0.992 | 1.505 |
| MDC | diode of the V_BE/R gate line | 1.142 | 0.777 |
| MSP | PTAT share of the sum | 1.996 | 1.971 |
| MSC | V_BE/R share of the sum | 1.949 | 2.062 |
| MNR | diode of the sink gate line | 0.941 | 0.685 |
| MSS | PTAT sense | 1.979 | 1.935 |
| MSN | PTAT sense, diode | 0.934 | 0.666 |
| MO_IVM_P_P | main VM follower, drain of the follower device, PTAT share | 2.077 | 1.880 |
| MO_IVM_P_C | main VM follower, drain of the follower device, V_BE/R share | 2.030 | 1.971 |
| MO_IVM_N | main VM follower, replica of n1 | 1.860 | 1.776 |
| MO_IVMS_P_P | servo replica's VM follower, drain of the follower device, PTAT share | 2.077 | 1.880 |
| MO_IVMS_P_C | servo replica's VM follower, drain of the follower device, V_BE/R share | 2.030 | 1.971 |
| MO_IVMS_N | servo replica's VM follower, replica of n1 | 1.860 | 1.776 |
| MO_IVMO_P_P | OUTREF replica's VM follower, drain of the follower device, PTAT share | 2.077 | 1.880 |
| MO_IVMO_P_C | OUTREF replica's VM follower, drain of the follower device, V_BE/R share | 2.030 | 1.971 |
| MO_IVMO_N | OUTREF replica's VM follower, replica of n1 | 1.860 | 1.776 |
| MO_ISRV_P_P | servo amplifier, input stage, PTAT share | 2.077 | 1.880 |
| MO_ISRV_P_C | servo amplifier, input stage, V_BE/R share | 2.030 | 1.971 |
| MO_ISRV_N | servo amplifier, class-AB output stage | 1.860 | 1.776 |

### Temperature drift

| corner | source output at 27 C, uA | drift of the source output | sink output at 27 C, uA | drift of the sink output |
|---|---|---|---|---|
| tt | 1.005 | 1.19% | 1.014 | 0.99% |
| ss | 0.914 | 1.21% | 0.922 | 0.98% |
| ff | 1.137 | 1.17% | 1.148 | 1.00% |

### Start-up and wake

| case | point | I_ref operating value, uA | end of window over it | within 10%, us | within 0.16%, us | within 0.071%, us | peak over the operating value |
|---|---|---|---|---|---|---|---|
| steady | tt, 27 C | 1.005 | 1.0000 | 0.00 | 0.00 | 0.00 | 1.00 |
| steady | ss, -40 C | 0.910 | 1.0000 | 0.00 | 0.00 | 0.00 | 1.00 |
| steady | ss, 125 C | 0.903 | 1.0000 | 0.00 | 0.00 | 0.00 | 1.00 |
| pd | tt, 27 C | 1.005 | 1.0000 | 1.04 | 1.68 | 2.03 | 1.62 |
| pd | ss, -40 C | 0.910 | 1.0000 | 1.15 | 1.90 | 1.97 | 1.52 |
| pd | ss, 125 C | 0.903 | 1.0000 | 1.12 | 1.89 | 1.95 | 1.43 |
| zero | tt, 27 C | 1.005 | 1.0000 | 1.00 | 1.63 | 1.97 | 2.22 |
| zero | ss, -40 C | 0.910 | 1.0000 | 1.14 | 1.89 | 1.95 | 2.55 |
| zero | ss, 125 C | 0.903 | 1.0000 | 1.08 | 1.90 | 1.96 | 1.43 |
| zero_detector_low | tt, 27 C | 1.005 | 1.0000 | 1.00 | 1.66 | 1.97 | 1.91 |
| zero_detector_low | ss, -40 C | 0.910 | 1.0000 | 1.04 | 1.83 | 1.91 | 1.96 |
| zero_detector_low | ss, 125 C | 0.903 | 1.0000 | 1.15 | 2.01 | 2.08 | 1.32 |
| vbe_off | tt, 27 C | 1.005 | 1.0000 | 0.40 | 0.74 | 0.82 | 1.00 |
| vbe_off | ss, -40 C | 0.910 | 1.0000 | 0.44 | 0.75 | 0.84 | 1.00 |
| vbe_off | ss, 125 C | 0.903 | 1.0000 | 0.59 | 1.06 | 1.15 | 1.00 |
| ramp_1us | tt, 27 C | 1.005 | 1.0000 | 1.01 | 1.70 | 2.00 | 1.20 |
| ramp_1us | ss, -40 C | 0.910 | 1.0000 | 1.21 | 2.02 | 2.10 | 1.14 |
| ramp_1us | ss, 125 C | 0.903 | 1.0000 | 0.70 | 1.95 | 2.04 | 1.14 |
| ramp_100us | tt, 27 C | 1.005 | 1.0000 | 0.00 | 0.00 | 1.08 | 1.00 |
| ramp_100us | ss, -40 C | 0.910 | 1.0000 | 0.00 | 0.00 | 1.08 | 1.00 |
| ramp_100us | ss, 125 C | 0.903 | 1.0000 | 0.00 | 0.00 | 1.13 | 1.00 |

### Decoupling

| MiM on the lines | PTAT line side, um | V_BE/R line side, um | within 0.16% at ss, -40 C, us | within 0.071%, us | within 0.16% at ss, 125 C, us | within 0.071%, us |
|---|---|---|---|---|---|---|
| drawn | none | 10 | 1.90 | 1.97 | 1.89 | 1.95 |
| PTAT line 5 x 5 | 5 | 10 | 2.09 | 2.42 | 2.02 | 2.45 |
| PTAT line 10 x 10 | 10 | 10 | 3.12 | 3.22 | 2.81 | 2.91 |
| V_BE/R line 15 x 15 | none | 15 | 1.89 | 1.97 | 2.29 | 2.44 |
| V_BE/R line 20 x 20 | none | 20 | 2.54 | 2.68 | 3.45 | 3.69 |

### Power-down current

| point | VDD current with PD high, nA |
|---|---|
| tt, 27 C | 0.113 |
| ff, 125 C | 0.282 |

### Start-up device removed

| point | I_ref operating value of the drawn reference, uA | I_ref at the end of the window, uA | ratio |
|---|---|---|---|
| tt, 27 C | 1.005 | 0.026 | 0.026 |
| ss, -40 C | 0.910 | 0.149 | 0.16 |
| ss, 125 C | 0.903 | 2.46e-05 | 2.7e-05 |
<!-- end reference -->
