# ==============================================================================
# cml_latch_2.toml: devices expected in the cml_latch_2 netlists
# ==============================================================================
# Captured from build/spice/cml_latch_2.spice by tests/cases/schematics/capture.py.
# Nodes are C B E for npn13G2, P M for rppd and ptap1 and the plates for
# cap_cmim, without the substrate node that the checks add.

[devices]
QFD    = {model = "npn13G2", nodes = ["VCC", "D", "dl"], params = {Nx = 1}}
RFD    = {model = "rppd", nodes = ["dl", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QFDN   = {model = "npn13G2", nodes = ["VCC", "D_N", "dl_n"], params = {Nx = 1}}
RFDN   = {model = "rppd", nodes = ["dl_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
RLAP   = {model = "rppd", nodes = ["VCC", "qa"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
RLAN   = {model = "rppd", nodes = ["VCC", "qa_n"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
QDAN   = {model = "npn13G2", nodes = ["qa_n", "dl", "ea"], params = {Nx = 1}}
QDAP   = {model = "npn13G2", nodes = ["qa", "dl_n", "ea"], params = {Nx = 1}}
QCA1   = {model = "npn13G2", nodes = ["VCC", "CLK", "ca1"], params = {Nx = 1}}
RCA1   = {model = "rppd", nodes = ["ca1", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QCA1N  = {model = "npn13G2", nodes = ["VCC", "CLK_N", "ca1_n"], params = {Nx = 1}}
RCA1N  = {model = "rppd", nodes = ["ca1_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QKA    = {model = "npn13G2", nodes = ["VCC", "VCC", "ka"], params = {Nx = 1}}
QCA2   = {model = "npn13G2", nodes = ["ka", "ca1", "ca2"], params = {Nx = 1}}
RCA2   = {model = "rppd", nodes = ["ca2", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QCA2N  = {model = "npn13G2", nodes = ["ka", "ca1_n", "ca2_n"], params = {Nx = 1}}
RCA2N  = {model = "rppd", nodes = ["ca2_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
RVA    = {model = "rppd", nodes = ["VB", "vba"], params = {w = 5e-07, l = 7.6e-06, b = 0, m = 1}}
CVA    = {model = "cap_cmim", nodes = ["VEE", "vba"], params = {w = 8.2e-06, l = 8.2e-06, m = 1}}
TAPAD  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QCKAA  = {model = "npn13G2", nodes = ["ea", "ca2", "taa"], params = {Nx = 1}}
QCKAAN = {model = "npn13G2", nodes = ["haa", "ca2_n", "taa"], params = {Nx = 1}}
QTAA   = {model = "npn13G2", nodes = ["taa", "vba", "raa"], params = {Nx = 1}}
RTAA   = {model = "rppd", nodes = ["raa", "VEE"], params = {w = 1e-06, l = 6e-07, b = 0, m = 1}}
QHAAN  = {model = "npn13G2", nodes = ["qa_n", "faa", "haa"], params = {Nx = 1}}
QHAAP  = {model = "npn13G2", nodes = ["qa", "faa_n", "haa"], params = {Nx = 1}}
TAPAAK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPAAH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QFAA   = {model = "npn13G2", nodes = ["VCC", "qa", "faa"], params = {Nx = 1}}
RFAA   = {model = "rppd", nodes = ["faa", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QFAAN  = {model = "npn13G2", nodes = ["VCC", "qa_n", "faa_n"], params = {Nx = 1}}
RFAAN  = {model = "rppd", nodes = ["faa_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QCKAB  = {model = "npn13G2", nodes = ["ea", "ca2", "tab"], params = {Nx = 1}}
QCKABN = {model = "npn13G2", nodes = ["hab", "ca2_n", "tab"], params = {Nx = 1}}
QTAB   = {model = "npn13G2", nodes = ["tab", "vba", "rab"], params = {Nx = 1}}
RTAB   = {model = "rppd", nodes = ["rab", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QHABN  = {model = "npn13G2", nodes = ["qa_n", "fab", "hab"], params = {Nx = 1}}
QHABP  = {model = "npn13G2", nodes = ["qa", "fab_n", "hab"], params = {Nx = 1}}
TAPABK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPABH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QFAB   = {model = "npn13G2", nodes = ["VCC", "qb", "fab"], params = {Nx = 1}}
RFAB   = {model = "rppd", nodes = ["fab", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QFABN  = {model = "npn13G2", nodes = ["VCC", "qb_n", "fab_n"], params = {Nx = 1}}
RFABN  = {model = "rppd", nodes = ["fab_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QCKAC  = {model = "npn13G2", nodes = ["ea", "ca2", "tac"], params = {Nx = 1}}
QCKACN = {model = "npn13G2", nodes = ["hac", "ca2_n", "tac"], params = {Nx = 1}}
QTAC   = {model = "npn13G2", nodes = ["tac", "vba", "rac"], params = {Nx = 1}}
RTAC   = {model = "rppd", nodes = ["rac", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QHACN  = {model = "npn13G2", nodes = ["qa_n", "fac", "hac"], params = {Nx = 1}}
QHACP  = {model = "npn13G2", nodes = ["qa", "fac_n", "hac"], params = {Nx = 1}}
TAPACK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPACH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QFAC   = {model = "npn13G2", nodes = ["VCC", "qc", "fac"], params = {Nx = 1}}
RFAC   = {model = "rppd", nodes = ["fac", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QFACN  = {model = "npn13G2", nodes = ["VCC", "qc_n", "fac_n"], params = {Nx = 1}}
RFACN  = {model = "rppd", nodes = ["fac_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QOAN   = {model = "npn13G2", nodes = ["Q_N", "faa", "oa"], params = {Nx = 1}}
QOAP   = {model = "npn13G2", nodes = ["Q", "faa_n", "oa"], params = {Nx = 1}}
QDOA   = {model = "npn13G2", nodes = ["oa", "oa", "toa"], params = {Nx = 1}}
QTOA   = {model = "npn13G2", nodes = ["toa", "vba", "roa"], params = {Nx = 1}}
RTOA   = {model = "rppd", nodes = ["roa", "VEE"], params = {w = 1e-06, l = 8.9e-07, b = 0, m = 1}}
TAPOA  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
RLBP   = {model = "rppd", nodes = ["VCC", "qb"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
RLBN   = {model = "rppd", nodes = ["VCC", "qb_n"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
QDBN   = {model = "npn13G2", nodes = ["qb_n", "dl", "eb"], params = {Nx = 1}}
QDBP   = {model = "npn13G2", nodes = ["qb", "dl_n", "eb"], params = {Nx = 1}}
QCB1   = {model = "npn13G2", nodes = ["VCC", "CLK", "cb1"], params = {Nx = 1}}
RCB1   = {model = "rppd", nodes = ["cb1", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QCB1N  = {model = "npn13G2", nodes = ["VCC", "CLK_N", "cb1_n"], params = {Nx = 1}}
RCB1N  = {model = "rppd", nodes = ["cb1_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QKB    = {model = "npn13G2", nodes = ["VCC", "VCC", "kb"], params = {Nx = 1}}
QCB2   = {model = "npn13G2", nodes = ["kb", "cb1", "cb2"], params = {Nx = 1}}
RCB2   = {model = "rppd", nodes = ["cb2", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QCB2N  = {model = "npn13G2", nodes = ["kb", "cb1_n", "cb2_n"], params = {Nx = 1}}
RCB2N  = {model = "rppd", nodes = ["cb2_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
RVB    = {model = "rppd", nodes = ["VB", "vbb"], params = {w = 5e-07, l = 7.6e-06, b = 0, m = 1}}
CVB    = {model = "cap_cmim", nodes = ["VEE", "vbb"], params = {w = 8.2e-06, l = 8.2e-06, m = 1}}
TAPBD  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QCKBA  = {model = "npn13G2", nodes = ["eb", "cb2", "tba"], params = {Nx = 1}}
QCKBAN = {model = "npn13G2", nodes = ["hba", "cb2_n", "tba"], params = {Nx = 1}}
QTBA   = {model = "npn13G2", nodes = ["tba", "vbb", "rba"], params = {Nx = 1}}
RTBA   = {model = "rppd", nodes = ["rba", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QHBAN  = {model = "npn13G2", nodes = ["qb_n", "fba", "hba"], params = {Nx = 1}}
QHBAP  = {model = "npn13G2", nodes = ["qb", "fba_n", "hba"], params = {Nx = 1}}
TAPBAK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPBAH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QFBA   = {model = "npn13G2", nodes = ["VCC", "qa", "fba"], params = {Nx = 1}}
RFBA   = {model = "rppd", nodes = ["fba", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QFBAN  = {model = "npn13G2", nodes = ["VCC", "qa_n", "fba_n"], params = {Nx = 1}}
RFBAN  = {model = "rppd", nodes = ["fba_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QCKBB  = {model = "npn13G2", nodes = ["eb", "cb2", "tbb"], params = {Nx = 1}}
QCKBBN = {model = "npn13G2", nodes = ["hbb", "cb2_n", "tbb"], params = {Nx = 1}}
QTBB   = {model = "npn13G2", nodes = ["tbb", "vbb", "rbb"], params = {Nx = 1}}
RTBB   = {model = "rppd", nodes = ["rbb", "VEE"], params = {w = 1e-06, l = 6e-07, b = 0, m = 1}}
QHBBN  = {model = "npn13G2", nodes = ["qb_n", "fbb", "hbb"], params = {Nx = 1}}
QHBBP  = {model = "npn13G2", nodes = ["qb", "fbb_n", "hbb"], params = {Nx = 1}}
TAPBBK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPBBH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QFBB   = {model = "npn13G2", nodes = ["VCC", "qb", "fbb"], params = {Nx = 1}}
RFBB   = {model = "rppd", nodes = ["fbb", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QFBBN  = {model = "npn13G2", nodes = ["VCC", "qb_n", "fbb_n"], params = {Nx = 1}}
RFBBN  = {model = "rppd", nodes = ["fbb_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QCKBC  = {model = "npn13G2", nodes = ["eb", "cb2", "tbc"], params = {Nx = 1}}
QCKBCN = {model = "npn13G2", nodes = ["hbc", "cb2_n", "tbc"], params = {Nx = 1}}
QTBC   = {model = "npn13G2", nodes = ["tbc", "vbb", "rbc"], params = {Nx = 1}}
RTBC   = {model = "rppd", nodes = ["rbc", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QHBCN  = {model = "npn13G2", nodes = ["qb_n", "fbc", "hbc"], params = {Nx = 1}}
QHBCP  = {model = "npn13G2", nodes = ["qb", "fbc_n", "hbc"], params = {Nx = 1}}
TAPBCK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPBCH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QFBC   = {model = "npn13G2", nodes = ["VCC", "qc", "fbc"], params = {Nx = 1}}
RFBC   = {model = "rppd", nodes = ["fbc", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QFBCN  = {model = "npn13G2", nodes = ["VCC", "qc_n", "fbc_n"], params = {Nx = 1}}
RFBCN  = {model = "rppd", nodes = ["fbc_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QOBN   = {model = "npn13G2", nodes = ["Q_N", "fbb", "ob"], params = {Nx = 1}}
QOBP   = {model = "npn13G2", nodes = ["Q", "fbb_n", "ob"], params = {Nx = 1}}
QDOB   = {model = "npn13G2", nodes = ["ob", "ob", "tob"], params = {Nx = 1}}
QTOB   = {model = "npn13G2", nodes = ["tob", "vbb", "rob"], params = {Nx = 1}}
RTOB   = {model = "rppd", nodes = ["rob", "VEE"], params = {w = 1e-06, l = 8.9e-07, b = 0, m = 1}}
TAPOB  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
RLCP   = {model = "rppd", nodes = ["VCC", "qc"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
RLCN   = {model = "rppd", nodes = ["VCC", "qc_n"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
QDCN   = {model = "npn13G2", nodes = ["qc_n", "dl", "ec"], params = {Nx = 1}}
QDCP   = {model = "npn13G2", nodes = ["qc", "dl_n", "ec"], params = {Nx = 1}}
QCC1   = {model = "npn13G2", nodes = ["VCC", "CLK", "cc1"], params = {Nx = 1}}
RCC1   = {model = "rppd", nodes = ["cc1", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QCC1N  = {model = "npn13G2", nodes = ["VCC", "CLK_N", "cc1_n"], params = {Nx = 1}}
RCC1N  = {model = "rppd", nodes = ["cc1_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QKC    = {model = "npn13G2", nodes = ["VCC", "VCC", "kc"], params = {Nx = 1}}
QCC2   = {model = "npn13G2", nodes = ["kc", "cc1", "cc2"], params = {Nx = 1}}
RCC2   = {model = "rppd", nodes = ["cc2", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QCC2N  = {model = "npn13G2", nodes = ["kc", "cc1_n", "cc2_n"], params = {Nx = 1}}
RCC2N  = {model = "rppd", nodes = ["cc2_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
RVC    = {model = "rppd", nodes = ["VB", "vbc"], params = {w = 5e-07, l = 7.6e-06, b = 0, m = 1}}
CVC    = {model = "cap_cmim", nodes = ["VEE", "vbc"], params = {w = 8.2e-06, l = 8.2e-06, m = 1}}
TAPCD  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QCKCA  = {model = "npn13G2", nodes = ["ec", "cc2", "tca"], params = {Nx = 1}}
QCKCAN = {model = "npn13G2", nodes = ["hca", "cc2_n", "tca"], params = {Nx = 1}}
QTCA   = {model = "npn13G2", nodes = ["tca", "vbc", "rca"], params = {Nx = 1}}
RTCA   = {model = "rppd", nodes = ["rca", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QHCAN  = {model = "npn13G2", nodes = ["qc_n", "fca", "hca"], params = {Nx = 1}}
QHCAP  = {model = "npn13G2", nodes = ["qc", "fca_n", "hca"], params = {Nx = 1}}
TAPCAK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPCAH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QFCA   = {model = "npn13G2", nodes = ["VCC", "qa", "fca"], params = {Nx = 1}}
RFCA   = {model = "rppd", nodes = ["fca", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QFCAN  = {model = "npn13G2", nodes = ["VCC", "qa_n", "fca_n"], params = {Nx = 1}}
RFCAN  = {model = "rppd", nodes = ["fca_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QCKCB  = {model = "npn13G2", nodes = ["ec", "cc2", "tcb"], params = {Nx = 1}}
QCKCBN = {model = "npn13G2", nodes = ["hcb", "cc2_n", "tcb"], params = {Nx = 1}}
QTCB   = {model = "npn13G2", nodes = ["tcb", "vbc", "rcb"], params = {Nx = 1}}
RTCB   = {model = "rppd", nodes = ["rcb", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QHCBN  = {model = "npn13G2", nodes = ["qc_n", "fcb", "hcb"], params = {Nx = 1}}
QHCBP  = {model = "npn13G2", nodes = ["qc", "fcb_n", "hcb"], params = {Nx = 1}}
TAPCBK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPCBH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QFCB   = {model = "npn13G2", nodes = ["VCC", "qb", "fcb"], params = {Nx = 1}}
RFCB   = {model = "rppd", nodes = ["fcb", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QFCBN  = {model = "npn13G2", nodes = ["VCC", "qb_n", "fcb_n"], params = {Nx = 1}}
RFCBN  = {model = "rppd", nodes = ["fcb_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QCKCC  = {model = "npn13G2", nodes = ["ec", "cc2", "tcc"], params = {Nx = 1}}
QCKCCN = {model = "npn13G2", nodes = ["hcc", "cc2_n", "tcc"], params = {Nx = 1}}
QTCC   = {model = "npn13G2", nodes = ["tcc", "vbc", "rcc"], params = {Nx = 1}}
RTCC   = {model = "rppd", nodes = ["rcc", "VEE"], params = {w = 1e-06, l = 6e-07, b = 0, m = 1}}
QHCCN  = {model = "npn13G2", nodes = ["qc_n", "fcc", "hcc"], params = {Nx = 1}}
QHCCP  = {model = "npn13G2", nodes = ["qc", "fcc_n", "hcc"], params = {Nx = 1}}
TAPCCK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPCCH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QFCC   = {model = "npn13G2", nodes = ["VCC", "qc", "fcc"], params = {Nx = 1}}
RFCC   = {model = "rppd", nodes = ["fcc", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QFCCN  = {model = "npn13G2", nodes = ["VCC", "qc_n", "fcc_n"], params = {Nx = 1}}
RFCCN  = {model = "rppd", nodes = ["fcc_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QOCN   = {model = "npn13G2", nodes = ["Q_N", "fcc", "oc"], params = {Nx = 1}}
QOCP   = {model = "npn13G2", nodes = ["Q", "fcc_n", "oc"], params = {Nx = 1}}
QDOC   = {model = "npn13G2", nodes = ["oc", "oc", "toc"], params = {Nx = 1}}
QTOC   = {model = "npn13G2", nodes = ["toc", "vbc", "roc"], params = {Nx = 1}}
RTOC   = {model = "rppd", nodes = ["roc", "VEE"], params = {w = 1e-06, l = 8.9e-07, b = 0, m = 1}}
TAPOC  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
RLOP   = {model = "rppd", nodes = ["VCC", "Q"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
RLON   = {model = "rppd", nodes = ["VCC", "Q_N"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
