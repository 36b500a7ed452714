# ring_core: floorplan sketch for the wire-load estimate

Each node gets one tile that holds the stage driven by that node, its band bank and its restorer. The five tiles are placed in their cyclic order around the block, three on top and two below, so that every node net spans three neighbouring tiles and no net has to run back across the whole row.

```
   +----------+----------+----------+
   |  tile 0  |  tile 1  |  tile 2  |
   +----------+----------+----------+
         +----------+----------+
         |  tile 4  |  tile 3  |
         +----------+----------+
          band drivers and vring feed below

   tile, about 22 um wide and 30 um tall
   +-----------------------------+
   | pfet units, n-well on vring |   7 units of 6/0.15, gates strapped in metal1
   | nfet units                  |   7 units of 3/0.15
   | MIM bank, 2 x 4 array       |   7 units of 3.6 um and one dummy, 4.6 um pitch,
   |                             |   switches and keepers under the array
   | restorer                    |   coupling MIM, folded 50 um res_high_po, 8 devices
   +-----------------------------+
```

Node i connects the direct drain of stage i-1, the feedforward drain of stage i-2, the gates of stage i, the top plates of bank i and the input of restorer i. Node 2 spans 45 um between tiles and nodes 0 and 4 about 65 um, so every node is routed on metal2 to the same 70 um, with 30 um of metal1 and metal4 straps inside the tiles. That keeps the node loads equal, and the estimate below is the same for all five nodes. Wire capacitance is taken as 2 fF per 10 um for minimum-width metal1 and metal2 with neighbours, and 3.3 fF per 10 um for the 2 um vring strap.

| Net | Route | Length (um) | Estimate (fF) |
|---|---|---|---|
| ph0 to ph4, each | metal2 between tiles, metal1 and metal4 straps | 100 | 20 |
| vring | 2 um metal2 along the five n-well strips and between the rows | 150 | 50 |
| connect0 to connect2, keep0 to keep2, each | metal1 through the five tiles | 120 | 25 |
| restorer x | coupling plate to the first inverter and the bias resistor | 10 | 2 |
| restorer y, z | between inverters | 5 | 1 |
| restorer out | to the tile edge | 10 | 2 |

The route from the ph0 restorer to div2 and outbuf belongs to the top level and is not in these cells. The MIM bottom plates (metal3) face the switches, so their substrate capacitance sits in series with an open unit and not on the node.

These estimates stood in for the wiring until the core was drawn. They are now gone from xschem/ring_core.sch (Cw0 to Cw4, Cwc0 to Cwc2, Cwk0 to Cwk2 and Cwvring), and the netlist that `signoff extract signoff/ring_core.toml ring_core` writes from the layout (build/extracted/ring_core.spice) stands in for them. The drawn core departs from this sketch. Its five tiles lie in one folded row (stages 0, 4, 1, 3, 2) in place of two rows, every node runs 63.7 um of metal2 track and 105.7 um of drawn wire in all, and the extracted wiring is about 48 fF on each node and 111 fF on vring (the ring core page, section Layout). The restorer keeps its own estimates until it is drawn.
