import os
import pathlib

from berylpll import measure, spice

STEP = 25e-12
STOP = 120e-9
SETTLED = 40e-9
CLOCK_LOAD = 25e-15


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def deck(vdd, band, vctrl, name, stop=STOP):
    """Bias, v2i, ring core and restorers at a held vctrl, loaded as in the top level."""
    return "\n".join([
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vctrl vctrl 0 {vctrl}",
        *[f"vband{index} band{index} 0 {vdd * bit}" for index, bit in enumerate(bits(band, 3))],
        "xbias en nbias pref vdd 0 bias",
        "xv2i vctrl en pref vring vdd 0 v2i",
        "xring vring band0 band1 band2 ph0 ph1 ph2 ph3 ph4 vdd 0 ring_core",
        *[f"xrestore{tap} ph{tap} out{tap} vring vdd 0 restorer" for tap in range(5)],
        f"cload out0 0 {CLOCK_LOAD}",
        *[f"cdummy{tap} out{tap} 0 {CLOCK_LOAD}" for tap in range(1, 5)],
        ".ic v(ph0)=0 v(ph1)=0.2 v(ph2)=0.4 v(ph3)=0.6 v(ph4)=0.8",
        ".options method=trap",
        f".tran {STEP} {stop}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt v(out0) v(vring)",
        ".endc",
    ])


def frequency(vdd, band, vctrl, name):
    """Ring frequency of the whole chain at a held vctrl, read from the restored tap ph0."""
    spice.run_deck(name, deck(vdd, band, vctrl, name))
    data = measure.load_wrdata(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.txt")
    keep = data["time"] > SETTLED
    return measure.frequency(data["time"][keep], data["v(out0)"][keep], vdd / 2)
