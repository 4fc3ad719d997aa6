# Cell template

Every twinrail cell is drawn on one row template, so that cells of any kind abut in a standard-cell row and share their supply and bias rails. The template's numbers are kept in `twinrail/template.py`, the layout generators in `layout/` draw with them through `twinrail/layout.py`, and `tests/test_template.py` checks them on the GDS of each built cell. Figure 1 shows the buffer `cml_buf_2` on this template.

![Layout of cml_buf_2](figures/cml_buf_2.png)

*Figure 1. Layout of `cml_buf_2` with its supply rails, the VB rail, the signal pins (outlined) and the guard ring around the switch pair. The figure is written by `doc/figure.py`.*

## 1 Site and row

The cell outline is the prBoundary box (layer 189/4). Its lower left corner is the cell origin, its height is one row and its width is a whole number of sites. Rows are placed alternately upright and flipped about their horizontal axis, so that two neighbouring rows share the rail on their common edge. The site and row are given below.

| Item                  | Value     |
|-----------------------|-----------|
| Site name             | CmlSite   |
| Site width            | 0.48 um   |
| Row height            | 30.24 um  |
| Layout grid           | 0.005 um  |

## 2 Rails

The supply rails VEE and VCC run along the bottom and top edges of the cell on Metal1 and on Metal3. Each rail is centred on its edge, so half of it lies in the cell and half in the neighbouring row. Metal1 and Metal3 of a rail are joined through Metal2 pads by via arrays along the rail, which stop short of the side edges to keep them clear of the next cell's vias.

The tail bias VB of the current sources runs on Metal5 at half the row height. A flipped row maps a height y to the row height minus y, which leaves the half height in place, so the VB rail of every row lies on the same line whichever way the row is turned. VEE and VCC change places in a flipped row, which is what the shared rails between rows require. The rails are listed below.

| Rail | Layers          | Width    | Centre                    |
|------|-----------------|----------|---------------------------|
| VEE  | Metal1, Metal3  | 2.0 um   | bottom edge, y = 0        |
| VCC  | Metal1, Metal3  | 2.0 um   | top edge                  |
| VB   | Metal5          | 0.84 um  | half height, y = 15.12 um |

Every rail reaches both side edges of the cell. Nothing else on Metal1 to Metal5 comes within the edge clearance of a side edge, so two abutted cells keep twice that distance between their shapes.

## 3 Signal pins

Signal pins are drawn on Metal2 (pin purpose 10/2) and named by a label on the Metal2 text purpose (10/25). A pin is centred on a pin track in the middle of a site and lies within the pin band, clear of the supply rails. The two rails of a differential pair are placed with the true rail on the left of its complement (A left of A_N, Y left of Y_N), so that every pair reaches the router in the same order. The pin geometry is given below.

| Item                    | Value                          |
|-------------------------|--------------------------------|
| Layer                   | Metal2                         |
| Pin width               | 0.30 um                        |
| Track centres           | x = 0.24 um + k * site width   |
| Pin band                | y = 5.0 um to 25.0 um          |
| Edge clearance          | 0.15 um                        |

## 4 Guard ring and collector spacing

Each differential pair sits inside a closed ptap1 guard ring of Activ, pSD and the Substrate marker, tied to VEE. The ring holds the substrate around the pair at VEE and collects carriers injected nearby before they reach the pair's collectors. Collectors of different nets are kept apart, measured from the TRANS edge of one npn13G2 to the TRANS edge of the other, so that charge collected near one collector is not shared with a collector of another net. The two values are given below.

| Item                                              | Value   |
|---------------------------------------------------|---------|
| Guard ring width (Activ)                          | 1.0 um  |
| Collector space, different nets, TRANS to TRANS   | 2.0 um  |

## 5 Current density

The current-density limits of the template are half of the kit's figures (SG13G2 Process Specification, Sections 2.8 and 2.15). The kit's figures hold for 11 years at 105 °C, and by Black's law the lifetime at 125 °C is a quarter of that, so every wire and resistor is held to half. The limits are listed below.

| Conductor             | Limit           |
|-----------------------|-----------------|
| Metal1                | 0.5 mA/um       |
| Metal2 to Metal5      | 1.0 mA/um       |
| TopMetal              | 7.5 mA/um       |
| Contact               | 0.15 mA each    |
| Via                   | 0.2 mA each     |
| rppd resistor         | 0.6 mA/um       |
| Supply rail           | 1.8 mA          |

The limits set the widths of the high-current paths in a cell. The width of the supply rails is fixed by the template, so the current along a rail is held instead. The two layers of a rail share its current by their sheet resistance and Metal1 takes up to 55% of it, so a rail reaches Metal1's limit at 1.8 mA in all rather than at the 3 mA that the two layers would carry apart. One cml_buf_2 draws 1.86 mA from VCC at 27 C and 3.6 V, so a row of buffers needs the straps and via stacks of the routed block at a pitch of about one cell. The consequences for the paths of a 1 mA cell are given below.

| Path                                  | Consequence              |
|---------------------------------------|--------------------------|
| Collector load of 1 mA in rppd        | width at least 1.7 um    |
| Emitter wire of 1 mA on Metal1        | width at least 2 um      |
| 1 mA through contacts                 | at least 7 contacts      |
| 1 mA through one via layer            | at least 5 vias          |

## 6 Kit rules found while drawing

Drawing `cml_bias` and `cml_buf_2` brought up the kit rules below, which the generator (`twinrail/layout.py`) and the cell layouts follow (SG13G2 Layout Rules). No number of the template had to change for them.

| Rule                | Requirement                                                  | Effect on the cells                                          |
|---------------------|--------------------------------------------------------------|--------------------------------------------------------------|
| V1.b1, V2.b1, V4.b1 | Via space 0.29 um in arrays of more than 3 by 3 vias         | Sets the pitch of the via arrays on the rails                |
| Cnt.b1              | Contact space 0.20 um in arrays of more than 4 by 4 contacts | Sets the pitch of the larger contact arrays                  |
| Sal.b               | SalBlock space 0.42 um                                       | Spaces the rppd resistors                                    |
| LU.d1               | Substrate tie Activ at most 6 um from a contact              | Puts contacts on the top and bottom sides of each guard ring |
| pSD space           | 0.31 um                                                      | Narrower pSD gaps are closed by the generator                |

With these rules the kit's DRC (`run_drc.py`, full deck without the density checks) reports no violation in either cell, and the sign-off checks drc, abutment, lvs, pex, lef and original pass on both (`signoff run signoff/cml.toml`, 2026-12-19).
