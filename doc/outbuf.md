# outbuf

outbuf is a tapered chain of four CMOS inverters from the restorer's output to the link driver's input, which is modelled as 0.5 pF. Four stages keep the output in phase with the ring clock. The schematic is xschem/outbuf.sch.

## Design

| Stage | NMOS width (µm), fingers | PMOS width (µm), fingers | Drives |
|---|---|---|---|
| 1 | 1.5, 1 | 3, 1 | stage 2 |
| 2 | 4, 1 | 8, 2 | stage 3 |
| 3 | 10, 4 | 24, 8 | stage 4 |
| 4 | 26, 8 | 62.4, 16 | 0.5 pF and 6 fF of wire |

Every device has the minimum length of 0.15 µm, and wide devices are split into fingers of at most 4 µm, which share their drain areas. The first stage keeps the load on the restorer under 7 fF, and each later stage is about 2.6 times the one before. The last stage was sized for edges of about 90 ps at ss_125c_1v71, which leaves room for the 120 ps limit and holds the power down, because the buffer's own capacitance and crowbar current add to the load's CV²f of 1.3 mW. Stages 3 and 4 have a PMOS to NMOS ratio of 2.4 against 2 in stages 1 and 2. The two ratios were chosen together so that the rising and falling delays through the chain match, which keeps the output duty within 1% of the input's at every corner.

| Port | Direction | Function |
|---|---|---|
| in | in | restorer output, full swing |
| out | out | clk_out to the link driver |
| vdd, vss | supply | 1.8 V |

## Results

All figures are from the schematic, from benches/outbuf.sp run by `signoff sim signoff/berylpll.toml outbuf` at each corner. The bench drives outbuf at 800 MHz from a 50 ps-edge source through a kit inv_4, like the restorer's output stage, and loads it with 0.5 pF. The bench first trims the source width so that the outbuf input is at 50.0% duty, because the driver's own skew would otherwise add 1.4% (design note "outbuf bench measured the driver's duty error"). Power is the average current of outbuf's own supply over eight cycles times vdd, so it includes the load's CV²f.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | ss, -40 °C | ff, 125 °C, 1.71 V |
|---|---|---|---|---|---|
| rise time, 20 to 80% (ps) | 77 | 88 | 66 | 99 | 73 |
| fall time, 80 to 20% (ps) | 60 | 80 | 49 | 64 | 64 |
| output duty for a 50.0% input (%) | 49.7 | 49.6 | 49.7 | 49.0 | 50.2 |
| power at 800 MHz (mW) | 2.03 | 1.85 | 2.22 | 1.80 | 1.88 |
| input capacitance (fF) | 6.6 | 6.6 | 6.7 | 6.2 | 7.0 |

The input capacitance is the switched charge into the in pin over one rising and one falling edge, divided by twice vdd, and includes 1 fF of wire inside the cell. The bench takes about 2 s of one core at each corner.
