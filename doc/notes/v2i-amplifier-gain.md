# v2i: folded-cascode gain too low for a linear transfer

In the first amplifier the folding sources (pfet_01v8_lvt 35/1) sat at 0.2 V, below their saturation voltage, and the output cascodes ran out of room at the bottom of the window. A development op sweep at ss, 125 C, 1.71 V (schematic, ideal pref current) showed the input offset moving from 15 mV at vctrl = 0.4 V to 4 mV at 0.85 V, an effective gain of about 10, and the transconductance varied by up to 9 % over the window. The folding sources are now 80/2 from their own diode, the cascodes are wide and short (100/0.5) so that the folding sources keep about 0.3 V, and the nfet mirror is 8/4. The same sweep then gave an offset within 1 mV over the window and a linearity of 1 to 2 %.
