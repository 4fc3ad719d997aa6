# Cell template

Every twinrail cell is drawn on one row template, so that cells of any kind abut in a standard-cell row and share their supply and bias rails. The template's numbers are kept in `twinrail/template.py`. The layout generators in `layout/` place the E2CL blocks of `twinrail/blocks.py`, which draw through `twinrail/layout.py`, and `twinrail/templatecheck.py` checks the template on the GDS of each built cell (`make template`, and the tests of `make check`). Figure 1 shows the buffer `cml_buf_2` on this template.

![Layout of cml_buf_2](figures/cml_buf_2.png)

*Figure 1. Layout of `cml_buf_2` with its supply rails and their via stacks (the TopVia1 cuts are drawn, TopMetal1 is left out), the VB rail, the signal pins (outlined) and the guard ring around the switch pair. The figure is written by `doc/figure.py`.*

## 1 Site and row

The cell outline is the prBoundary box (layer 189/4). Its lower left corner is the cell origin, its height is one row and its width is a whole number of sites. The site is four Metal2 tracks wide, because every cell carries a piece of the TopMetal1 rails and TopVia1 stacks under them, and a TopMetal1 wire of its minimum width of 1.64 um with the enclosure of a TopVia1 does not fit in one track. Rows are placed alternately upright and flipped about their horizontal axis, so that two neighbouring rows share the rail on their common edge. The site and row are given below.

| Item                  | Value                      |
|-----------------------|----------------------------|
| Site name             | CmlSite                    |
| Site width            | 1.92 um (4 Metal2 tracks)  |
| Metal2 track pitch    | 0.48 um                    |
| Row height            | 30.24 um                   |
| Layout grid           | 0.005 um                   |

## 2 Rails

The supply rails VEE and VCC run along the bottom and top edges of the cell on Metal1 and on Metal3, and on TopMetal1 above them. Each rail is centred on its edge, so half of it lies in the cell and half in the neighbouring row. Every rail reaches both side edges of the cell, so abutted cells form continuous rails whatever places them. The TopMetal1 rails are fed by TopMetal2 straps across the rows in a routed block.

The tail bias VB of the current sources runs on Metal5 at half the row height. A flipped row maps a height y to the row height minus y, which leaves the half height in place, so the VB rail of every row lies on the same line whichever way the row is turned. VEE and VCC change places in a flipped row, which is what the shared rails between rows require. The rails are listed below.

| Rail | Layers          | Width    | Centre                    |
|------|-----------------|----------|---------------------------|
| VEE  | Metal1, Metal3  | 2.0 um   | bottom edge, y = 0        |
| VEE  | TopMetal1       | 4.0 um   | bottom edge, y = 0        |
| VCC  | Metal1, Metal3  | 2.0 um   | top edge                  |
| VCC  | TopMetal1       | 4.0 um   | top edge                  |
| VB   | Metal5          | 0.84 um  | half height, y = 15.12 um |

Each cell carries its own current down from TopMetal1 through via stacks under each supply rail. A stack joins Metal1 to TopMetal1 through every via level, and Metal1 and Metal3 of a rail meet only at the stacks. Nothing but the rails and the stacks lies on Metal2 to Metal5 or on any via layer inside the 2 um rail band, so that Metal2 and Metal4 tracks run across the rails between stacks.

Every stack is the same shape and is centred on the rail and on a site centre. Stacks of two rows that share a rail therefore either coincide exactly or stand at least a site apart, whatever cells the rows hold and however they are flipped, and no cut of one row's stack can land beside a cut of another. This holds only while every row stands on one site grid, as OpenROAD's rows do; two rows shifted by a Metal2 track against each other put cut arrays on top of each other, so a placement script must keep the grid too. Beside a rail band no shape on Metal2, Metal4, Metal5 or a via layer comes within 0.24 um of the band, except over the cell's own stacks, because a flipped row may put a stack on any site. A lone cell's TopMetal1 ends at its side edges, where it must still enclose a TopVia1 by 0.42 um (TV1.d), so the outermost site of a cell carries no stack. Each generator names the sites of its stacks, so that the heavy current taps of the cell land on a stack, and `twinrail/layout.py` refuses a choice that breaks the rules below.

| Item                                     | Value                                      |
|------------------------------------------|--------------------------------------------|
| Stack centre                             | a site centre, x = (k + 0.5) * 1.92 um     |
| Sites that may carry a stack             | all but the first and the last             |
| Distance between stacks                  | 10 um at most, centre to centre            |
| Distance of the outer stacks to an edge  | 5 um at most, centre to edge               |
| Via1 to Via4 cuts                        | 3 by 5 on each level                       |
| Metal2 and Metal4 pads                   | 1.11 um by 2.0 um                          |
| TopVia1 cuts                             | 2 by 2 in a Metal5 pad of 1.46 um by 2.0 um |
| Capacity at the derated limits           | 2.8 mA, set by the four TopVia1 cuts       |

## 3 Signal pins

Signal pins are drawn on Metal2 (pin purpose 10/2) and named by a label on the Metal2 text purpose (10/25). A pin is centred on a Metal2 track and lies within the pin band, clear of the supply rails. The two rails of a differential pair are placed with the true rail on the left of its complement (A left of A_N, Y left of Y_N), so that every pair reaches the router in the same order. The plan asks for the two pins of a pair on adjacent tracks, which the drawn cells do not meet: a 0.30 um pin on each of two tracks 0.48 um apart leaves 0.18 um, under the 0.21 um Metal2 space, and the 1 mA outputs rise on 1.2 um wires. The pins stand instead on tracks mirrored about the cell's centre line (doc/cells.md), and the item stays on the pending list. The pin geometry is given below.

| Item                    | Value                          |
|-------------------------|--------------------------------|
| Layer                   | Metal2                         |
| Pin width               | 0.30 um                        |
| Track centres           | x = 0.24 um + k * 0.48 um      |
| Pin band                | y = 5.0 um to 25.0 um          |
| Edge clearance          | 0.15 um                        |

## 4 Guard ring and collector spacing

Each differential pair sits inside a closed ptap1 guard ring of Activ, pSD and the Substrate marker, tied to VEE. The ring holds the substrate around the pair at VEE and collects carriers injected nearby before they reach the pair's collectors. Collectors of different nets are kept apart, measured from the TRANS edge of one npn13G2 to the TRANS edge of the other, so that charge collected near one collector is not shared with a collector of another net. In a voted cell every device of one copy stands in that copy's domain, and the domains are kept further apart, so that one strike reaches one copy. The values are given below.

| Item                                                   | Value   |
|--------------------------------------------------------|---------|
| Guard ring width (Activ)                               | 1.0 um  |
| Collector space, different nets, TRANS to TRANS        | 2.0 um  |
| Space between devices of different copies, TRANS to TRANS | 10.0 um |

`twinrail/templatecheck.py` holds every drawn cell to these rules from its GDS, its device list and its xschem netlist. It takes as pairs the npn13G2 that share an emitter net other than a rail, and each pair must lie inside the hole of exactly one closed rectangular ring of the width above, each ring around exactly one pair. In a cell with stored copies every npn13G2 carries its copy's domain in the device list, an npn13G2 whose collector is on a copy's stored nets must carry that copy's domain, and devices of different domains must keep the copy space.

## 5 Current density

The current-density limits of the template are half of the kit's figures (SG13G2 Process Specification, Sections 2.8 and 2.15, and for TopVia1 the 1.4 mA a cut of the kit's standard-cell technology LEF). The kit's figures hold for 11 years at 105 °C, and by Black's law the lifetime at 125 °C is a quarter of that, so every wire and resistor is held to half. The limits are listed below.

| Conductor             | Limit           |
|-----------------------|-----------------|
| Metal1                | 0.5 mA/um       |
| Metal2 to Metal5      | 1.0 mA/um       |
| TopMetal1             | 7.5 mA/um       |
| Contact               | 0.15 mA each    |
| Via1 to Via4          | 0.2 mA each     |
| TopVia1               | 0.7 mA each     |
| rppd resistor         | 0.6 mA/um       |
| Supply rail segment   | 1.8 mA          |

A rail segment between two stacks carries the taps that enter it, and two flipped rows put their taps into the same segment. The template holds a segment to 1.8 mA over both layers, which is the figure for a rail whose Metal1 takes 55% of a shared current. Metal1 and Metal3 meet only at the stacks, so a tap that enters on Metal1 runs along Metal1 alone, and each layer is also held to its own width times its limit, 1.0 mA on Metal1 and 2.0 mA on Metal3. A 1 mA load of two rows puts 2 mA into the rail, so the generators place a stack under every load and tail degeneration and bring the follower collectors and pull-downs onto stacks on Metal3.

`twinrail/density.py` checks every drawn cell against these limits in `make density`, which `make check` runs. It takes the current of every device terminal from the dc bench at 125 °C and 3.78 V at both CI corners (`signoff sim signoff/cml.toml dc` on the extracted netlists) and the geometry from the cell's GDS, and it reports the figures below.

| Figure         | What is held                                                                                           |
|----------------|--------------------------------------------------------------------------------------------------------|
| Terminal       | the current of an npn13G2 collector or emitter, or of an rppd head, against the metal that continues past the terminal's edges on its own layer plus the cuts on it |
| rppd           | the resistor's current against its width                                                               |
| Segment        | each Metal1 and Metal3 segment between two stacks and both together, for two flipped rows              |
| Edge segment   | the segment across each side edge, where the cell's own taps meet the worst edge of any drawn cell, either way round |
| Stack          | the taps on a stack and every tap of both its segments, and at an outer stack the worst neighbour's edge, against the cut count of its weakest level |
| Span           | the TopMetal1 rail beside a feed, for feeds 200 um apart, with the stacks of two rows within 100 um of the feed wherever the feed falls |

A tap is where the metal of a terminal meets the rail band. Its current is split over the stack and the segments under it by length, and each cell of the two rows takes its own worst input state. In `make density` on the three cells in the CI run of commit b667c58 (2026-12-21), the worst figure of each kind is given below.

| Figure    | Cell        | Item                                  | Current   | Limit     |
|-----------|-------------|---------------------------------------|-----------|-----------|
| Terminal  | cml_latch_2 | collector of QDAN                     | 0.987 mA  | 1.165 mA  |
| rppd      | cml_bias    | RER                                   | 0.501 mA  | 0.600 mA  |
| Segment   | cml_buf_2   | VEE Metal1 between the stacks of RET  | 0.907 mA  | 1.000 mA  |
| Stack     | cml_latch_2 | VCC stack at x = 206.40 um            | 2.121 mA  | 2.800 mA  |
| Span      | cml_buf_2   | VEE TopMetal1                         | 16.86 mA  | 30.00 mA  |

The voted latch spreads about 13 mA over 428 um, and its loads, degenerations, clock chain branches, data followers and own hold followers meet their rails on site centres with a stack under each, where the lighter hold-follower branches land between stacks. No current of the three cells crosses their side edges, so every edge segment reads zero. The check runs at the two CI corners. The same check on six further runs of the dc deck at 125 °C and 3.78 V, with the HBT and rppd models at bcs, typical and wcs in six combinations (ngspice on the extracted netlists outside signoff, 2026-12-20, with the latch as drawn before its output stage was added, and not repeated since), gave at most 0.947 mA on the buffer's segment and 2.195 mA on the latch's worst stack of that layout, both with HBT and rppd at bcs. The corner sweep of the datasheets will hold every corner.

The check does not follow the current along signal wires beyond a terminal's own edges, and it counts every metal that continues past a terminal's edge as a way out, also where that metal narrows again or leads to a base. The widths and cut counts of those wires are sized by hand for their current, 1.2 um on Metal2 and Metal3 and at least six cuts at every via for the 1 mA outputs of `cml_buf_2`, and nothing measures them yet. The contact bars inside the kit's PCells (1.65 um on the collector of an Nx = 1 npn13G2 and 1.86 um on the head of a 2 um rppd, each carrying 1 mA) are not held to a limit either, because the process specification's rating of a bar contact has not been read.

## 6 Kit rules found while drawing

Drawing the cells brought up the kit rules below, which the generator (`twinrail/layout.py`) and the cell layouts follow (SG13G2 Layout Rules).

| Rule                | Requirement                                                  | Effect on the cells                                          |
|---------------------|--------------------------------------------------------------|--------------------------------------------------------------|
| V1.b1, V2.b1, V4.b1 | Via space 0.29 um in arrays of more than 3 by 3 vias         | Rail stacks use 3 by 5 arrays at 0.22 um space               |
| Cnt.b1              | Contact space 0.20 um in arrays of more than 4 by 4 contacts | Sets the pitch of the larger contact arrays                  |
| Sal.b               | SalBlock space 0.42 um                                       | Spaces the rppd resistors                                    |
| LU.d1               | Substrate tie Activ at most 6 um from a contact              | Puts contacts on the top and bottom sides of each guard ring |
| pSD space           | 0.31 um                                                      | Narrower pSD gaps are closed by the generator                |
| TV1.d               | TopMetal1 enclosure of TopVia1 0.42 um                       | No stack on a cell's outermost site                          |
| EXTB.b              | EXTBlock space 0.31 um                                       | The two halves of a hold pull-down overlap their EXTBlock    |
| Sal.d               | SalBlock 0.20 um from unrelated Activ                        | The latch's loads stand 0.2 um clear of the ring below them  |
| npnG2.d2            | Unrelated SalBlock 0.90 um from TRANS                        | The data followers stand clear of the hold pull-downs        |
| TM1.b               | TopMetal1 space and notch 1.64 um                            | A cmim's TopMetal1 strap to the rail is as wide as its plate |
| pSD.a               | pSD width 0.31 um                                            | A follower beside a tail keeps its pSD inside the ring's     |

With these rules the kit's DRC reports no violation in any of the three cells, and the sign-off checks drc, abutment, lvs, pex, lef and original pass on all of them (`signoff run signoff/cml.toml`, 2026-12-20).

## 7 Layout blocks

The generators in `layout/` place E2CL blocks from `twinrail/blocks.py` and join them with short wires. Each block draws its devices and wiring in its own frame, with its main device's emitter at the origin, and starts every wire from the terminal boxes that `twinrail/layout.py` reads from the kit's PCells (the Metal1 and Metal2 shapes under the C, B and E labels of an npn13G2 and the two Metal1 pins of an rppd). A block is placed by a transformation, and the right half of a symmetric cell is the left block placed through a mirror about the cell's centre line. The device list beside each GDS (build/gds/CELL.devices.json) holds every device's place and terminal boxes in cell coordinates, and the template and current-density checks read it. The blocks are listed below.

| Block           | Devices                                          | Used in              |
|-----------------|--------------------------------------------------|----------------------|
| input_follower  | follower, rppd pull-down, level shift to a switch base, input pin | cml_buf_2 |
| clock_chain     | two followers with their pull-downs, collector diode of the second | test cell only |
| switch_pair     | two switches in a closed ptap1 ring, collector pads, emitter bar | cml_buf_2, cml_latch_2 |
| diode           | diode-connected npn13G2 with its base bar        | cml_bias, cml_latch_2 |
| series_diode    | diode whose emitter feeds a tail's collector     | cml_bias, cml_buf_2  |
| tail            | tail npn13G2 with its degeneration rppd          | cml_bias, cml_buf_2, cml_latch_2 |
| load_pair       | two rppd loads strapped to VCC                   | cml_buf_2            |
| output_crossing | each switch collector to the load on the other side, both nets alike | cml_buf_2 |

The clock chain has no drawn cell yet. Its test cell (tests/cases/blocks) passes signoff's drc and lvs checks and the template checks in tests/test_blocks.py. The voted latch draws its two clock chains in its own generator, because the second followers of both rails hang from one diode there, where the block gives each chain a diode of its own.

