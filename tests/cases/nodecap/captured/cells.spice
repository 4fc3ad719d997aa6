* The cells of bench nodecap
* cml_bias
.subckt cml_bias IREF VB VCC VEE
XQD1 VCC VCC nd1 sub! npn13G2 nx=1
XQD2 nd1 nd1 nfc sub! npn13G2 nx=1
XQF nfc IREF nvbf sub! npn13G2 nx=1
XRPD nvbf VEE sub! rppd w=1e-6 l=10e-6 m=1 b=0
XRISO nvbf VB sub! rppd w=1e-6 l=0.89e-6 m=1 b=0
XQDR IREF IREF nrc sub! npn13G2 nx=1
XQR nrc nvbf nre sub! npn13G2 nx=1
XRER nre VEE sub! rppd w=1e-6 l=0.5e-6 m=1 b=0
XTAP VEE sub! ptap1 r=98 w=0.8e-6 l=3e-6
.ends cml_bias

* cml_buf_2
.subckt cml_buf_2 A A_N Y Y_N VB VCC VEE
XQFA VCC A la sub! npn13G2 nx=1
XRFA la VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XQFAN VCC A_N lan sub! npn13G2 nx=1
XRFAN lan VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XQS1 Y_N la ne sub! npn13G2 nx=1
XQS2 Y lan ne sub! npn13G2 nx=1
XRL1 VCC Y_N sub! rppd w=2e-6 l=2.815e-6 m=1 b=0
XRL2 VCC Y sub! rppd w=2e-6 l=2.815e-6 m=1 b=0
XQDS ne ne nt sub! npn13G2 nx=1
XQT nt VB nte sub! npn13G2 nx=2
XRET nte VEE sub! rppd w=2e-6 l=0.5e-6 m=1 b=0
XTAP VEE sub! ptap1 r=6.947 w=1.0222e-6 l=45.9978e-6
.ends cml_buf_2

* cml_dff_2
.subckt cml_dff_2 D D_N CLK CLK_N Q Q_N VB VCC VEE
XQMFD VCC D mdl sub! npn13G2 nx=1
XRMFD mdl VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMFDN VCC D_N mdl_n sub! npn13G2 nx=1
XRMFDN mdl_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XRMLAP VCC mqa sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XRMLAN VCC mqa_n sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XQMDAN mqa_n mdl mea sub! npn13G2 nx=1
XQMDAP mqa mdl_n mea sub! npn13G2 nx=1
XQMCA1 VCC CLK_N mca1 sub! npn13G2 nx=1
XRMCA1 mca1 VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMCA1N VCC CLK mca1_n sub! npn13G2 nx=1
XRMCA1N mca1_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMKA VCC VCC mka sub! npn13G2 nx=1
XQMCA2 mka mca1 mca2 sub! npn13G2 nx=1
XRMCA2 mca2 VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMCA2N mka mca1_n mca2_n sub! npn13G2 nx=1
XRMCA2N mca2_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XRMVA VB mvba sub! rppd w=5e-07 l=7.6e-06 m=1 b=0
XCMVA VEE mvba cap_cmim w=8.2e-06 l=8.2e-06 m=1
XTAPMAD VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQMCKAA mea mca2 mtaa sub! npn13G2 nx=1
XQMCKAAN mhaa mca2_n mtaa sub! npn13G2 nx=1
XQMTAA mtaa mvba mraa sub! npn13G2 nx=1
XRMTAA mraa VEE sub! rppd w=1e-06 l=6.5e-07 m=1 b=0
XQMHAAN mqa_n mfaa mhaa sub! npn13G2 nx=1
XQMHAAP mqa mfaa_n mhaa sub! npn13G2 nx=1
XTAPMAAK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPMAAH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQMFAA VCC mqa mfaa sub! npn13G2 nx=1
XRMFAA mfaa VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMFAAN VCC mqa_n mfaa_n sub! npn13G2 nx=1
XRMFAAN mfaa_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMCKAB mea mca2 mtab sub! npn13G2 nx=1
XQMCKABN mhab mca2_n mtab sub! npn13G2 nx=1
XQMTAB mtab mvba mrab sub! npn13G2 nx=1
XRMTAB mrab VEE sub! rppd w=1e-06 l=1.22e-06 m=1 b=0
XQMHABN mqa_n mfab mhab sub! npn13G2 nx=1
XQMHABP mqa mfab_n mhab sub! npn13G2 nx=1
XTAPMABK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPMABH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQMFAB VCC mqb mfab sub! npn13G2 nx=1
XRMFAB mfab VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQMFABN VCC mqb_n mfab_n sub! npn13G2 nx=1
XRMFABN mfab_n VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQMCKAC mea mca2 mtac sub! npn13G2 nx=1
XQMCKACN mhac mca2_n mtac sub! npn13G2 nx=1
XQMTAC mtac mvba mrac sub! npn13G2 nx=1
XRMTAC mrac VEE sub! rppd w=1e-06 l=1.22e-06 m=1 b=0
XQMHACN mqa_n mfac mhac sub! npn13G2 nx=1
XQMHACP mqa mfac_n mhac sub! npn13G2 nx=1
XTAPMACK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPMACH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQMFAC VCC mqc mfac sub! npn13G2 nx=1
XRMFAC mfac VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQMFACN VCC mqc_n mfac_n sub! npn13G2 nx=1
XRMFACN mfac_n VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XRMLBP VCC mqb sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XRMLBN VCC mqb_n sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XQMDBN mqb_n mdl meb sub! npn13G2 nx=1
XQMDBP mqb mdl_n meb sub! npn13G2 nx=1
XQMCB1 VCC CLK_N mcb1 sub! npn13G2 nx=1
XRMCB1 mcb1 VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMCB1N VCC CLK mcb1_n sub! npn13G2 nx=1
XRMCB1N mcb1_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMKB VCC VCC mkb sub! npn13G2 nx=1
XQMCB2 mkb mcb1 mcb2 sub! npn13G2 nx=1
XRMCB2 mcb2 VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMCB2N mkb mcb1_n mcb2_n sub! npn13G2 nx=1
XRMCB2N mcb2_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XRMVB VB mvbb sub! rppd w=5e-07 l=7.6e-06 m=1 b=0
XCMVB VEE mvbb cap_cmim w=8.2e-06 l=8.2e-06 m=1
XTAPMBD VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQMCKBA meb mcb2 mtba sub! npn13G2 nx=1
XQMCKBAN mhba mcb2_n mtba sub! npn13G2 nx=1
XQMTBA mtba mvbb mrba sub! npn13G2 nx=1
XRMTBA mrba VEE sub! rppd w=1e-06 l=1.22e-06 m=1 b=0
XQMHBAN mqb_n mfba mhba sub! npn13G2 nx=1
XQMHBAP mqb mfba_n mhba sub! npn13G2 nx=1
XTAPMBAK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPMBAH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQMFBA VCC mqa mfba sub! npn13G2 nx=1
XRMFBA mfba VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQMFBAN VCC mqa_n mfba_n sub! npn13G2 nx=1
XRMFBAN mfba_n VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQMCKBB meb mcb2 mtbb sub! npn13G2 nx=1
XQMCKBBN mhbb mcb2_n mtbb sub! npn13G2 nx=1
XQMTBB mtbb mvbb mrbb sub! npn13G2 nx=1
XRMTBB mrbb VEE sub! rppd w=1e-06 l=6.5e-07 m=1 b=0
XQMHBBN mqb_n mfbb mhbb sub! npn13G2 nx=1
XQMHBBP mqb mfbb_n mhbb sub! npn13G2 nx=1
XTAPMBBK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPMBBH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQMFBB VCC mqb mfbb sub! npn13G2 nx=1
XRMFBB mfbb VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMFBBN VCC mqb_n mfbb_n sub! npn13G2 nx=1
XRMFBBN mfbb_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMCKBC meb mcb2 mtbc sub! npn13G2 nx=1
XQMCKBCN mhbc mcb2_n mtbc sub! npn13G2 nx=1
XQMTBC mtbc mvbb mrbc sub! npn13G2 nx=1
XRMTBC mrbc VEE sub! rppd w=1e-06 l=1.22e-06 m=1 b=0
XQMHBCN mqb_n mfbc mhbc sub! npn13G2 nx=1
XQMHBCP mqb mfbc_n mhbc sub! npn13G2 nx=1
XTAPMBCK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPMBCH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQMFBC VCC mqc mfbc sub! npn13G2 nx=1
XRMFBC mfbc VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQMFBCN VCC mqc_n mfbc_n sub! npn13G2 nx=1
XRMFBCN mfbc_n VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XRMLCP VCC mqc sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XRMLCN VCC mqc_n sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XQMDCN mqc_n mdl mec sub! npn13G2 nx=1
XQMDCP mqc mdl_n mec sub! npn13G2 nx=1
XQMCC1 VCC CLK_N mcc1 sub! npn13G2 nx=1
XRMCC1 mcc1 VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMCC1N VCC CLK mcc1_n sub! npn13G2 nx=1
XRMCC1N mcc1_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMKC VCC VCC mkc sub! npn13G2 nx=1
XQMCC2 mkc mcc1 mcc2 sub! npn13G2 nx=1
XRMCC2 mcc2 VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMCC2N mkc mcc1_n mcc2_n sub! npn13G2 nx=1
XRMCC2N mcc2_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XRMVC VB mvbc sub! rppd w=5e-07 l=7.6e-06 m=1 b=0
XCMVC VEE mvbc cap_cmim w=8.2e-06 l=8.2e-06 m=1
XTAPMCD VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQMCKCA mec mcc2 mtca sub! npn13G2 nx=1
XQMCKCAN mhca mcc2_n mtca sub! npn13G2 nx=1
XQMTCA mtca mvbc mrca sub! npn13G2 nx=1
XRMTCA mrca VEE sub! rppd w=1e-06 l=1.22e-06 m=1 b=0
XQMHCAN mqc_n mfca mhca sub! npn13G2 nx=1
XQMHCAP mqc mfca_n mhca sub! npn13G2 nx=1
XTAPMCAK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPMCAH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQMFCA VCC mqa mfca sub! npn13G2 nx=1
XRMFCA mfca VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQMFCAN VCC mqa_n mfca_n sub! npn13G2 nx=1
XRMFCAN mfca_n VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQMCKCB mec mcc2 mtcb sub! npn13G2 nx=1
XQMCKCBN mhcb mcc2_n mtcb sub! npn13G2 nx=1
XQMTCB mtcb mvbc mrcb sub! npn13G2 nx=1
XRMTCB mrcb VEE sub! rppd w=1e-06 l=1.22e-06 m=1 b=0
XQMHCBN mqc_n mfcb mhcb sub! npn13G2 nx=1
XQMHCBP mqc mfcb_n mhcb sub! npn13G2 nx=1
XTAPMCBK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPMCBH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQMFCB VCC mqb mfcb sub! npn13G2 nx=1
XRMFCB mfcb VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQMFCBN VCC mqb_n mfcb_n sub! npn13G2 nx=1
XRMFCBN mfcb_n VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQMCKCC mec mcc2 mtcc sub! npn13G2 nx=1
XQMCKCCN mhcc mcc2_n mtcc sub! npn13G2 nx=1
XQMTCC mtcc mvbc mrcc sub! npn13G2 nx=1
XRMTCC mrcc VEE sub! rppd w=1e-06 l=6.5e-07 m=1 b=0
XQMHCCN mqc_n mfcc mhcc sub! npn13G2 nx=1
XQMHCCP mqc mfcc_n mhcc sub! npn13G2 nx=1
XTAPMCCK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPMCCH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQMFCC VCC mqc mfcc sub! npn13G2 nx=1
XRMFCC mfcc VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQMFCCN VCC mqc_n mfcc_n sub! npn13G2 nx=1
XRMFCCN mfcc_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XRSLAP VCC sqa sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XRSLAN VCC sqa_n sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XQSDAN sqa_n mfaa sea sub! npn13G2 nx=1
XQSDAP sqa mfaa_n sea sub! npn13G2 nx=1
XQSCA1 VCC CLK sca1 sub! npn13G2 nx=1
XRSCA1 sca1 VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSCA1N VCC CLK_N sca1_n sub! npn13G2 nx=1
XRSCA1N sca1_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSKA VCC VCC ska sub! npn13G2 nx=1
XQSCA2 ska sca1 sca2 sub! npn13G2 nx=1
XRSCA2 sca2 VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSCA2N ska sca1_n sca2_n sub! npn13G2 nx=1
XRSCA2N sca2_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XRSVA VB svba sub! rppd w=5e-07 l=7.6e-06 m=1 b=0
XCSVA VEE svba cap_cmim w=8.2e-06 l=8.2e-06 m=1
XTAPSAD VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQSCKAA sea sca2 staa sub! npn13G2 nx=1
XQSCKAAN shaa sca2_n staa sub! npn13G2 nx=1
XQSTAA staa svba sraa sub! npn13G2 nx=1
XRSTAA sraa VEE sub! rppd w=1e-06 l=6.5e-07 m=1 b=0
XQSHAAN sqa_n sfaa shaa sub! npn13G2 nx=1
XQSHAAP sqa sfaa_n shaa sub! npn13G2 nx=1
XTAPSAAK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPSAAH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQSFAA VCC sqa sfaa sub! npn13G2 nx=1
XRSFAA sfaa VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSFAAN VCC sqa_n sfaa_n sub! npn13G2 nx=1
XRSFAAN sfaa_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSCKAB sea sca2 stab sub! npn13G2 nx=1
XQSCKABN shab sca2_n stab sub! npn13G2 nx=1
XQSTAB stab svba srab sub! npn13G2 nx=1
XRSTAB srab VEE sub! rppd w=1e-06 l=1.22e-06 m=1 b=0
XQSHABN sqa_n sfab shab sub! npn13G2 nx=1
XQSHABP sqa sfab_n shab sub! npn13G2 nx=1
XTAPSABK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPSABH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQSFAB VCC sqb sfab sub! npn13G2 nx=1
XRSFAB sfab VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQSFABN VCC sqb_n sfab_n sub! npn13G2 nx=1
XRSFABN sfab_n VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQSCKAC sea sca2 stac sub! npn13G2 nx=1
XQSCKACN shac sca2_n stac sub! npn13G2 nx=1
XQSTAC stac svba srac sub! npn13G2 nx=1
XRSTAC srac VEE sub! rppd w=1e-06 l=1.22e-06 m=1 b=0
XQSHACN sqa_n sfac shac sub! npn13G2 nx=1
XQSHACP sqa sfac_n shac sub! npn13G2 nx=1
XTAPSACK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPSACH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQSFAC VCC sqc sfac sub! npn13G2 nx=1
XRSFAC sfac VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQSFACN VCC sqc_n sfac_n sub! npn13G2 nx=1
XRSFACN sfac_n VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQSOAN Q_N sfaa soa sub! npn13G2 nx=1
XQSOAP Q sfaa_n soa sub! npn13G2 nx=1
XQSDOA soa soa stoa sub! npn13G2 nx=1
XQSTOA stoa svba sroa sub! npn13G2 nx=1
XRSTOA sroa VEE sub! rppd w=1e-06 l=9.6e-07 m=1 b=0
XTAPSOA VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XRSLBP VCC sqb sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XRSLBN VCC sqb_n sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XQSDBN sqb_n mfbb seb sub! npn13G2 nx=1
XQSDBP sqb mfbb_n seb sub! npn13G2 nx=1
XQSCB1 VCC CLK scb1 sub! npn13G2 nx=1
XRSCB1 scb1 VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSCB1N VCC CLK_N scb1_n sub! npn13G2 nx=1
XRSCB1N scb1_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSKB VCC VCC skb sub! npn13G2 nx=1
XQSCB2 skb scb1 scb2 sub! npn13G2 nx=1
XRSCB2 scb2 VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSCB2N skb scb1_n scb2_n sub! npn13G2 nx=1
XRSCB2N scb2_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XRSVB VB svbb sub! rppd w=5e-07 l=7.6e-06 m=1 b=0
XCSVB VEE svbb cap_cmim w=8.2e-06 l=8.2e-06 m=1
XTAPSBD VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQSCKBA seb scb2 stba sub! npn13G2 nx=1
XQSCKBAN shba scb2_n stba sub! npn13G2 nx=1
XQSTBA stba svbb srba sub! npn13G2 nx=1
XRSTBA srba VEE sub! rppd w=1e-06 l=1.22e-06 m=1 b=0
XQSHBAN sqb_n sfba shba sub! npn13G2 nx=1
XQSHBAP sqb sfba_n shba sub! npn13G2 nx=1
XTAPSBAK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPSBAH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQSFBA VCC sqa sfba sub! npn13G2 nx=1
XRSFBA sfba VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQSFBAN VCC sqa_n sfba_n sub! npn13G2 nx=1
XRSFBAN sfba_n VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQSCKBB seb scb2 stbb sub! npn13G2 nx=1
XQSCKBBN shbb scb2_n stbb sub! npn13G2 nx=1
XQSTBB stbb svbb srbb sub! npn13G2 nx=1
XRSTBB srbb VEE sub! rppd w=1e-06 l=6.5e-07 m=1 b=0
XQSHBBN sqb_n sfbb shbb sub! npn13G2 nx=1
XQSHBBP sqb sfbb_n shbb sub! npn13G2 nx=1
XTAPSBBK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPSBBH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQSFBB VCC sqb sfbb sub! npn13G2 nx=1
XRSFBB sfbb VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSFBBN VCC sqb_n sfbb_n sub! npn13G2 nx=1
XRSFBBN sfbb_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSCKBC seb scb2 stbc sub! npn13G2 nx=1
XQSCKBCN shbc scb2_n stbc sub! npn13G2 nx=1
XQSTBC stbc svbb srbc sub! npn13G2 nx=1
XRSTBC srbc VEE sub! rppd w=1e-06 l=1.22e-06 m=1 b=0
XQSHBCN sqb_n sfbc shbc sub! npn13G2 nx=1
XQSHBCP sqb sfbc_n shbc sub! npn13G2 nx=1
XTAPSBCK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPSBCH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQSFBC VCC sqc sfbc sub! npn13G2 nx=1
XRSFBC sfbc VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQSFBCN VCC sqc_n sfbc_n sub! npn13G2 nx=1
XRSFBCN sfbc_n VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQSOBN Q_N sfbb sob sub! npn13G2 nx=1
XQSOBP Q sfbb_n sob sub! npn13G2 nx=1
XQSDOB sob sob stob sub! npn13G2 nx=1
XQSTOB stob svbb srob sub! npn13G2 nx=1
XRSTOB srob VEE sub! rppd w=1e-06 l=9.6e-07 m=1 b=0
XTAPSOB VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XRSLCP VCC sqc sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XRSLCN VCC sqc_n sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XQSDCN sqc_n mfcc sec sub! npn13G2 nx=1
XQSDCP sqc mfcc_n sec sub! npn13G2 nx=1
XQSCC1 VCC CLK scc1 sub! npn13G2 nx=1
XRSCC1 scc1 VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSCC1N VCC CLK_N scc1_n sub! npn13G2 nx=1
XRSCC1N scc1_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSKC VCC VCC skc sub! npn13G2 nx=1
XQSCC2 skc scc1 scc2 sub! npn13G2 nx=1
XRSCC2 scc2 VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSCC2N skc scc1_n scc2_n sub! npn13G2 nx=1
XRSCC2N scc2_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XRSVC VB svbc sub! rppd w=5e-07 l=7.6e-06 m=1 b=0
XCSVC VEE svbc cap_cmim w=8.2e-06 l=8.2e-06 m=1
XTAPSCD VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQSCKCA sec scc2 stca sub! npn13G2 nx=1
XQSCKCAN shca scc2_n stca sub! npn13G2 nx=1
XQSTCA stca svbc srca sub! npn13G2 nx=1
XRSTCA srca VEE sub! rppd w=1e-06 l=1.22e-06 m=1 b=0
XQSHCAN sqc_n sfca shca sub! npn13G2 nx=1
XQSHCAP sqc sfca_n shca sub! npn13G2 nx=1
XTAPSCAK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPSCAH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQSFCA VCC sqa sfca sub! npn13G2 nx=1
XRSFCA sfca VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQSFCAN VCC sqa_n sfca_n sub! npn13G2 nx=1
XRSFCAN sfca_n VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQSCKCB sec scc2 stcb sub! npn13G2 nx=1
XQSCKCBN shcb scc2_n stcb sub! npn13G2 nx=1
XQSTCB stcb svbc srcb sub! npn13G2 nx=1
XRSTCB srcb VEE sub! rppd w=1e-06 l=1.22e-06 m=1 b=0
XQSHCBN sqc_n sfcb shcb sub! npn13G2 nx=1
XQSHCBP sqc sfcb_n shcb sub! npn13G2 nx=1
XTAPSCBK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPSCBH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQSFCB VCC sqb sfcb sub! npn13G2 nx=1
XRSFCB sfcb VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQSFCBN VCC sqb_n sfcb_n sub! npn13G2 nx=1
XRSFCBN sfcb_n VEE sub! rppd w=5e-07 l=4e-05 m=1 b=0
XQSCKCC sec scc2 stcc sub! npn13G2 nx=1
XQSCKCCN shcc scc2_n stcc sub! npn13G2 nx=1
XQSTCC stcc svbc srcc sub! npn13G2 nx=1
XRSTCC srcc VEE sub! rppd w=1e-06 l=6.5e-07 m=1 b=0
XQSHCCN sqc_n sfcc shcc sub! npn13G2 nx=1
XQSHCCP sqc sfcc_n shcc sub! npn13G2 nx=1
XTAPSCCK VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XTAPSCCH VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XQSFCC VCC sqc sfcc sub! npn13G2 nx=1
XRSFCC sfcc VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSFCCN VCC sqc_n sfcc_n sub! npn13G2 nx=1
XRSFCCN sfcc_n VEE sub! rppd w=1e-06 l=2.29e-05 m=1 b=0
XQSOCN Q_N sfcc soc sub! npn13G2 nx=1
XQSOCP Q sfcc_n soc sub! npn13G2 nx=1
XQSDOC soc soc stoc sub! npn13G2 nx=1
XQSTOC stoc svbc sroc sub! npn13G2 nx=1
XRSTOC sroc VEE sub! rppd w=1e-06 l=9.6e-07 m=1 b=0
XTAPSOC VEE sub! ptap1 r=6.947 w=1.0222e-06 l=4.59978e-05
XRSLOP VCC Q sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
XRSLON VCC Q_N sub! rppd w=2e-06 l=2.815e-06 m=1 b=0
CW0 D VEE 0.879f m=1
CW1 mdl VEE 52.455f m=1
CW2 D_N VEE 0.873f m=1
CW3 mdl_n VEE 51.983f m=1
CW4 mqa VEE 29.685f m=1
CW5 mqa_n VEE 31.125f m=1
CW6 mea VEE 18.466f m=1
CW7 CLK_N VEE 82.214f m=1
CW8 mca1 VEE 5.154f m=1
CW9 CLK VEE 82.214f m=1
CW10 mca1_n VEE 5.135f m=1
CW11 mka VEE 4.737f m=1
CW12 mca2 VEE 19.689f m=1
CW13 mca2_n VEE 19.122f m=1
CW14 VB VEE 182.175f m=1
CW15 mvba VEE 24.832f m=1
CW16 mtaa VEE 4.453f m=1
CW17 mhaa VEE 4.639f m=1
CW18 mraa VEE 1.971f m=1
CW19 mfaa VEE 36.864f m=1
CW20 mfaa_n VEE 27.304f m=1
CW21 mtab VEE 4.453f m=1
CW22 mhab VEE 4.660f m=1
CW23 mrab VEE 1.751f m=1
CW24 mfab VEE 69.642f m=1
CW25 mfab_n VEE 61.535f m=1
CW26 mqb VEE 28.208f m=1
CW27 mqb_n VEE 29.866f m=1
CW28 mtac VEE 4.289f m=1
CW29 mhac VEE 4.637f m=1
CW30 mrac VEE 1.747f m=1
CW31 mfac VEE 32.759f m=1
CW32 mfac_n VEE 53.343f m=1
CW33 mqc VEE 27.287f m=1
CW34 mqc_n VEE 28.225f m=1
CW35 meb VEE 17.912f m=1
CW36 mcb1 VEE 4.968f m=1
CW37 mcb1_n VEE 4.978f m=1
CW38 mkb VEE 4.448f m=1
CW39 mcb2 VEE 19.519f m=1
CW40 mcb2_n VEE 18.942f m=1
CW41 mvbb VEE 24.833f m=1
CW42 mtba VEE 4.438f m=1
CW43 mhba VEE 4.546f m=1
CW44 mrba VEE 1.774f m=1
CW45 mfba VEE 52.123f m=1
CW46 mfba_n VEE 65.507f m=1
CW47 mtbb VEE 4.445f m=1
CW48 mhbb VEE 4.637f m=1
CW49 mrbb VEE 1.938f m=1
CW50 mfbb VEE 23.225f m=1
CW51 mfbb_n VEE 30.823f m=1
CW52 mtbc VEE 4.280f m=1
CW53 mhbc VEE 4.651f m=1
CW54 mrbc VEE 1.747f m=1
CW55 mfbc VEE 109.773f m=1
CW56 mfbc_n VEE 60.745f m=1
CW57 mec VEE 18.083f m=1
CW58 mcc1 VEE 5.150f m=1
CW59 mcc1_n VEE 5.121f m=1
CW60 mkc VEE 4.716f m=1
CW61 mcc2 VEE 19.684f m=1
CW62 mcc2_n VEE 19.113f m=1
CW63 mvbc VEE 24.833f m=1
CW64 mtca VEE 4.450f m=1
CW65 mhca VEE 4.600f m=1
CW66 mrca VEE 1.774f m=1
CW67 mfca VEE 34.872f m=1
CW68 mfca_n VEE 34.421f m=1
CW69 mtcb VEE 4.453f m=1
CW70 mhcb VEE 4.579f m=1
CW71 mrcb VEE 1.751f m=1
CW72 mfcb VEE 67.986f m=1
CW73 mfcb_n VEE 90.327f m=1
CW74 mtcc VEE 4.288f m=1
CW75 mhcc VEE 4.544f m=1
CW76 mrcc VEE 1.933f m=1
CW77 mfcc VEE 18.823f m=1
CW78 mfcc_n VEE 24.400f m=1
CW79 sqa VEE 29.685f m=1
CW80 sqa_n VEE 31.125f m=1
CW81 sea VEE 18.466f m=1
CW82 sca1 VEE 5.154f m=1
CW83 sca1_n VEE 5.135f m=1
CW84 ska VEE 4.737f m=1
CW85 sca2 VEE 19.689f m=1
CW86 sca2_n VEE 19.122f m=1
CW87 svba VEE 24.832f m=1
CW88 staa VEE 4.453f m=1
CW89 shaa VEE 4.639f m=1
CW90 sraa VEE 1.971f m=1
CW91 sfaa VEE 36.864f m=1
CW92 sfaa_n VEE 27.304f m=1
CW93 stab VEE 4.453f m=1
CW94 shab VEE 4.660f m=1
CW95 srab VEE 1.751f m=1
CW96 sfab VEE 69.642f m=1
CW97 sfab_n VEE 61.535f m=1
CW98 sqb VEE 28.208f m=1
CW99 sqb_n VEE 29.866f m=1
CW100 stac VEE 4.289f m=1
CW101 shac VEE 4.637f m=1
CW102 srac VEE 1.747f m=1
CW103 sfac VEE 32.759f m=1
CW104 sfac_n VEE 53.343f m=1
CW105 sqc VEE 27.287f m=1
CW106 sqc_n VEE 28.225f m=1
CW107 Q_N VEE 40.462f m=1
CW108 soa VEE 5.020f m=1
CW109 Q VEE 40.305f m=1
CW110 stoa VEE 2.964f m=1
CW111 sroa VEE 2.316f m=1
CW112 seb VEE 17.912f m=1
CW113 scb1 VEE 4.968f m=1
CW114 scb1_n VEE 4.978f m=1
CW115 skb VEE 4.448f m=1
CW116 scb2 VEE 19.519f m=1
CW117 scb2_n VEE 18.942f m=1
CW118 svbb VEE 24.833f m=1
CW119 stba VEE 4.438f m=1
CW120 shba VEE 4.546f m=1
CW121 srba VEE 1.774f m=1
CW122 sfba VEE 52.123f m=1
CW123 sfba_n VEE 65.507f m=1
CW124 stbb VEE 4.445f m=1
CW125 shbb VEE 4.637f m=1
CW126 srbb VEE 1.938f m=1
CW127 sfbb VEE 23.225f m=1
CW128 sfbb_n VEE 30.823f m=1
CW129 stbc VEE 4.280f m=1
CW130 shbc VEE 4.651f m=1
CW131 srbc VEE 1.747f m=1
CW132 sfbc VEE 109.773f m=1
CW133 sfbc_n VEE 60.745f m=1
CW134 sob VEE 4.995f m=1
CW135 stob VEE 2.964f m=1
CW136 srob VEE 2.316f m=1
CW137 sec VEE 18.083f m=1
CW138 scc1 VEE 5.150f m=1
CW139 scc1_n VEE 5.121f m=1
CW140 skc VEE 4.716f m=1
CW141 scc2 VEE 19.684f m=1
CW142 scc2_n VEE 19.113f m=1
CW143 svbc VEE 24.833f m=1
CW144 stca VEE 4.450f m=1
CW145 shca VEE 4.600f m=1
CW146 srca VEE 1.774f m=1
CW147 sfca VEE 34.872f m=1
CW148 sfca_n VEE 34.421f m=1
CW149 stcb VEE 4.453f m=1
CW150 shcb VEE 4.579f m=1
CW151 srcb VEE 1.751f m=1
CW152 sfcb VEE 67.986f m=1
CW153 sfcb_n VEE 90.327f m=1
CW154 stcc VEE 4.288f m=1
CW155 shcc VEE 4.544f m=1
CW156 srcc VEE 1.933f m=1
CW157 sfcc VEE 18.823f m=1
CW158 sfcc_n VEE 24.400f m=1
CW159 soc VEE 5.005f m=1
CW160 stoc VEE 2.964f m=1
CW161 sroc VEE 2.316f m=1
.ends cml_dff_2
