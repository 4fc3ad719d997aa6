* ==============================================================================
* cells.spice: stand-in cells of the toggle bench
* ==============================================================================
.subckt cml_dff_2 D D_N CLK CLK_N Q Q_N VB VCC VEE
XRLOP VCC Q   sub! rppd w=2e-6 l=2.815e-6 m=1 b=0
XRLON VCC Q_N sub! rppd w=2e-6 l=2.815e-6 m=1 b=0
.ends

.subckt cml_bias IREF VB VCC VEE
XRISO IREF VB sub! rppd w=1e-6 l=0.89e-6 m=1 b=0
.ends

.subckt cml_buf_2 A A_N Y Y_N VB VCC VEE
XRLP VCC Y   sub! rppd w=2e-6 l=2.815e-6 m=1 b=0
XRLN VCC Y_N sub! rppd w=2e-6 l=2.815e-6 m=1 b=0
.ends
