* cap ratio: the common plate of each MIM array driven at 1 MHz, each section held at AC ground
* A section's capacitance is the imaginary part of the current in its own 0 V source over omega.
* It takes the section's units and the wiring between the common net and the section's net. The
* plates' capacitance to the substrate and the coupling between the two sections return through
* other paths, so they stay out, as do the dummies, whose plates are both on the common net.
* The tap ring of every array (B) is on ground with the substrate.

* 1:1 ARRAY
vc_1to1 c_1to1 0 dc 0 ac 1
va_1to1 a_1to1 0 dc 0
vb_1to1 b_1to1 0 dc 0
x1to1 a_1to1 b_1to1 c_1to1 0 outrig_cap_u10_1to1

* 1:4 ARRAY
vc_1to4 c_1to4 0 dc 0 ac 1
va_1to4 a_1to4 0 dc 0
vb_1to4 b_1to4 0 dc 0
x1to4 a_1to4 b_1to4 c_1to4 0 outrig_cap_u10_1to4

* DECOUPLING ARRAY
vt_decap t_decap 0 dc 0 ac 1
vb_decap b_decap 0 dc 0
xdecap t_decap b_decap 0 outrig_cap_u10_decap

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)

* capacitances in fF
let ca_1to1 = imag(i(va_1to1)) / omega * 1e15
let cb_1to1 = imag(i(vb_1to1)) / omega * 1e15
let ca_1to4 = imag(i(va_1to4)) / omega * 1e15
let cb_1to4 = imag(i(vb_1to4)) / omega * 1e15
let c_decap = imag(i(vb_decap)) / omega * 1e15

* drawn ratios 2:2 and 1:4
let err_1to1 = 100 * ((cb_1to1 / ca_1to1) / 1 - 1)
let err_1to4 = 100 * ((cb_1to4 / ca_1to4) / 4 - 1)

echo "ratio_err_pct = $&err_1to1"
echo "ratio_err_pct = $&err_1to4"
echo "ratio_err_1to1_pct = $&err_1to1"
echo "ratio_err_1to4_pct = $&err_1to4"
echo "ca_1to1_ff = $&ca_1to1"
echo "cb_1to1_ff = $&cb_1to1"
echo "ca_1to4_ff = $&ca_1to4"
echo "cb_1to4_ff = $&cb_1to4"
echo "c_decap_ff = $&c_decap"
.endc
.end
