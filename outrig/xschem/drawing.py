from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "xschem"
XSCHEM_VERSION = "3.4.7"
NOTICE = "Written by python -m outrig.xschem --write from the hand sizing. Do not edit by hand."


class Drawing:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, text, x, y, size=0.4):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def instance(self, symbol, x, y, attributes):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")

    def schematic(self):
        """The .sch file: xschem's header, then everything drawn."""
        head = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2}}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        return "\n".join(head + self.lines) + "\n"
