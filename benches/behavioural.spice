* behavioural ring core, restorers and dividers of the loop bench's settling run

* The loop bench fits the parameters at each corner from a deck of the transistor ring core
* and restorers held at a few vring values: the ring's mean current from vring and its
* frequency, each a quadratic in vring about vcenter, continued by its end slope beyond
* vcenter +/- span, and the capacitance that vring sees. 1 V on periods is one fb period, and
* fb rises as periods passes a whole number.
.subckt ring_divider_fit vring fb vdd vss
+ vcenter=1.1 span=0.02 i0=1m i1=5m i2=0 f0=800e6 f1=3.5e9 f2=0 cring=0.1p ratio=16 sharpness=100
bload vring vss i = {i0} + {i1}*min(max(v(vring)-{vcenter}, -{span}), {span})
+ + {i2}*min(max(v(vring)-{vcenter}, -{span}), {span})*min(max(v(vring)-{vcenter}, -{span}), {span})
+ + ({i1} + 2*{i2}*{span}*sgn(v(vring)-{vcenter}))*(v(vring) - {vcenter} - min(max(v(vring)-{vcenter}, -{span}), {span}))
cnode vring vss {cring}
bphase vss periods i = ({f0} + {f1}*min(max(v(vring)-{vcenter}, -{span}), {span})
+ + {f2}*min(max(v(vring)-{vcenter}, -{span}), {span})*min(max(v(vring)-{vcenter}, -{span}), {span})
+ + ({f1} + 2*{f2}*{span}*sgn(v(vring)-{vcenter}))*(v(vring) - {vcenter} - min(max(v(vring)-{vcenter}, -{span}), {span}))) / {ratio}
cphase periods vss 1

* the edge falls as periods passes a whole number, with about the rise time of a kit gate
bedge edge vss v = v(vdd) * 0.5 * (1 - tanh({sharpness} * sin(2 * pi * v(periods))))

* a copy of the div678 output stage
xdrive_p fb edge vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38
xdrive_n fb edge vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends ring_divider_fit
