# ring_core: unequal node capacitance from the edge tracks

The first drawn core ran the five node tracks side by side in metal2 at a pitch of 0.6 um with nothing on either side. The extracted netlist (`signoff extract signoff/ring_core.toml ring_core`) gave 47.3 fF of wiring on ph1, ph2 and ph3 but 44.0 fF on ph0 and 44.3 fF on ph4, because the two outer tracks have a neighbouring node on one side only, and each neighbour added 6.5 fF. Five parallel tracks always leave two ends, whatever their order.

Every track now lies between two vss shields, with the tracks 1.2 um apart, and the shields are tied to the vss rail at the left end. Each node couples to two shields, the node-to-node coupling of adjacent tracks fell to about 1 fF, and the five nodes carry 48.4 to 48.9 fF, within 1.2 % of each other. The tracks moved over the stages' own transistors at the same time, which shortened the drain and gate straps between the pfets and nfets. A pitch of 1.5 um lowered each node by only 1.4 fF and was not kept.
