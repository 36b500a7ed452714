# cp: up gain at the slow, cold corner

After the resize for the ipump range the crossing corner ss, -40 C, 1.71 V missed pump_gain with an up gain of 0.9496 at ipump = 60 uA and vctrl = 1.25 V (`signoff sim doc/crossings/crossings.toml cp` in a run before commit e6fb1de, schematic). The up gain there sat near 0.967 across the whole window, so the shortfall was in the copy ratio and not in the headroom at the top. MP1 has 17 units against 16.5 for an exact copy, because at typical the up array runs at a higher source-drain voltage than the diode. At the slow, cold corner the diode needs 0.83 V of source-gate voltage while the enable switch MPE, a regular-vt device, drops 0.17 to 0.26 V in the lower half of the window, so the array runs at only 0.54 to 0.60 V there and the extra unit over-corrects.

Making MPE a low-vt device raised the gain at that corner only to 0.950 and pushed the fast, hot corner to 1.048, and up units of L = 4 um on top of that gave 0.955 to 1.039 over the corners that set the ends, at the cost of 80 % more gate area on pbias (dc runs of the cp alone, schematic). MPD, a half-size copy of MPE that is always on, now sits in series with MP1's drain. It drops most where MPE drops most, which lowers the diode's source-drain voltage at the slow, cold corner and leaves the fast corners nearly unchanged. The crossing corners then gave an up gain of 0.963 to 1.045 (the same command in a later run before commit e6fb1de) and the three sign-off corners 0.970 to 1.026 (`signoff sim signoff/berylpll.toml cp` at each corner in a run before commit e6fb1de).
