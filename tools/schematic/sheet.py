import os
from functools import cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem"

# diffusion geometry of the kit transistor template
DIFFUSION = (
    ("ad", "int((nf+1)/2) * W/nf * 0.29"),
    ("pd", "2*int((nf+1)/2) * (W/nf + 0.29)"),
    ("as", "int((nf+2)/2) * W/nf * 0.29"),
    ("ps", "2*int((nf+2)/2) * (W/nf + 0.29)"),
    ("nrd", "0.29 / W"),
    ("nrs", "0.29 / W"),
)

PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}
CAPACITOR_PINS = {"p": (0, -30), "m": (0, 30)}
CELL_PREFIX = "sky130_fd_sc_hd__"
PIN_PITCH = 40


def number(value):
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


@cache
def pin_offsets(symbol):
    offsets = {}
    for line in (KIT / symbol).read_text().splitlines():
        if line.startswith("B 5 "):
            left, top, right, bottom = (float(field) for field in line.split()[2:6])
            name = line.split("{name=", 1)[1].split()[0].rstrip("}")
            offsets[name] = (round((left + right) / 2), round((top + bottom) / 2))
    return offsets


class Sheet:
    def __init__(self, leaf, note_offset=(40, -20), compact_diffusion=False, cell_note_offset=None):
        self.leaf = leaf
        self.note_offset = note_offset
        self.cell_note_offset = cell_note_offset or note_offset
        self.objects = []
        self.pins = 0
        self.labels = 0
        self.taken = {}

        # cp, lpf and the dividers were netlisted with the spaces stripped from these expressions,
        # and they keep that form so that their netlists do not change
        expressions = ((key, value.replace(" ", "") if compact_diffusion else value) for key, value in DIFFUSION)
        self.diffusion = " ".join(f"{key}=\"'{value}'\"" for key, value in expressions)

    def add(self, x, y, line):
        self.objects.append((x, y, line))

    def text(self, words, x, y, size=0.2):
        self.add(x, y, f"T {{{words}}} {x} {y} 0 0 {size:g} {size:g} {{}}")

    def pin(self, kind, net, x, y):
        self.pins += 1
        self.add(x, y, f"C {{{PIN_SYMBOLS[kind]}}} {x} {y} 0 0 {{name=p{self.pins} lab={net}}}")

    def pin_column(self, x, y, ports):
        for row, (kind, net) in enumerate(ports):
            self.pin(kind, net, x, y + PIN_PITCH * row)

    def label(self, net, x, y, right=False):
        if (x, y) in self.taken:
            raise SystemExit(f"{self.leaf}: labels {self.taken[x, y]} and {net} collide at {x} {y}")
        self.taken[x, y] = net
        self.labels += 1
        rotation = "2 0" if right else "0 0"
        self.add(x, y, f"C {{lab_pin.sym}} {x} {y} {rotation} {{name=l{self.labels} lab={net}}}")

    def place(self, symbol, x, y, attributes, nets, note=None, offsets=None, note_offset=None):
        self.add(x, y, f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        offsets = offsets or pin_offsets(symbol)
        for pin, net in nets.items():
            dx, dy = offsets[pin]
            self.label(net, x + dx, y + dy, right=dx > 0)
        if note:
            dx, dy = note_offset or self.note_offset
            self.text(note, x + dx, y + dy)

    def mos(self, model, name, x, y, d, g, s, b, w, l=0.15, nf=1, note=None):
        attributes = (f"name={name} L={number(l)} W={number(w)} nf={nf} mult=1 {self.diffusion} "
                      f"sa=0 sb=0 sd=0 model={model} spiceprefix=X")
        self.place(f"sky130_fd_pr/{model}.sym", x, y, attributes, dict(D=d, G=g, S=s, B=b), note)

    def resistor(self, name, x, y, p, m, b, w, l, note=None):
        attributes = f"name={name} W={number(w)} L={number(l)} model=res_high_po spiceprefix=X mult=1"
        self.place("sky130_fd_pr/res_high_po.sym", x, y, attributes, dict(P=p, M=m, B=b), note)

    def mim(self, name, x, y, top, bottom, w, l, note=None):
        attributes = f"name={name} model=cap_mim_m3_1 W={number(w)} L={number(l)} MF=1 spiceprefix=X"
        self.place("sky130_fd_pr/cap_mim_m3_1.sym", x, y, attributes, dict(c0=top, c1=bottom), note)

    def pnp(self, name, x, y, collector, base, emitter, model="pnp_05v5_W3p40L3p40", note=None):
        attributes = f"name={name} model={model} m=1 spiceprefix=X"
        self.place("sky130_fd_pr/pnp_05v5.sym", x, y, attributes,
                   dict(collector=collector, base=base, emitter=emitter), note)

    def wire_load(self, name, x, y, net, value, ground="vss", note=None):
        self.place("capa.sym", x, y, f"name={name} m=1 value={value}", dict(p=net, m=ground), note,
                   offsets=CAPACITOR_PINS)

    def cell(self, cell, name, x, y, nets, power="vdd", ground="vss", note=None):
        attributes = (f"name={name} VGND={ground} VNB={ground} VPB={power} VPWR={power} "
                      f"prefix={CELL_PREFIX}")
        self.place(f"sky130_stdcells/{cell}.sym", x, y, attributes, nets, note, note_offset=self.cell_note_offset)

    def write(self):
        left = min(x for x, y, line in self.objects)
        top = min(y for x, y, line in self.objects)
        banner = f"generated by tools/schematic/{self.leaf}.py, edit that script"
        lines = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"T {{{banner}}} {left} {top - 100} 0 0 0.3 0.3 {{}}"]
        lines += [line for x, y, line in self.objects]
        (ROOT / "xschem" / f"{self.leaf}.sch").write_text("\n".join(lines) + "\n")
