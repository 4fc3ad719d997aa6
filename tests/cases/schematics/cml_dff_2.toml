# ==============================================================================
# cml_dff_2.toml: devices expected in the cml_dff_2 netlists
# ==============================================================================
# Captured from build/spice/cml_dff_2.spice by tests/cases/schematics/capture.py.
# Nodes are C B E for npn13G2, P M for rppd and ptap1 and the plates for
# cap_cmim, without the substrate node that the checks add.

[devices]
QMFD    = {model = "npn13G2", nodes = ["VCC", "D", "mdl"], params = {Nx = 1}}
RMFD    = {model = "rppd", nodes = ["mdl", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMFDN   = {model = "npn13G2", nodes = ["VCC", "D_N", "mdl_n"], params = {Nx = 1}}
RMFDN   = {model = "rppd", nodes = ["mdl_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
RMLAP   = {model = "rppd", nodes = ["VCC", "mqa"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
RMLAN   = {model = "rppd", nodes = ["VCC", "mqa_n"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
QMDAN   = {model = "npn13G2", nodes = ["mqa_n", "mdl", "mea"], params = {Nx = 1}}
QMDAP   = {model = "npn13G2", nodes = ["mqa", "mdl_n", "mea"], params = {Nx = 1}}
QMCA1   = {model = "npn13G2", nodes = ["VCC", "CLK_N", "mca1"], params = {Nx = 1}}
RMCA1   = {model = "rppd", nodes = ["mca1", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMCA1N  = {model = "npn13G2", nodes = ["VCC", "CLK", "mca1_n"], params = {Nx = 1}}
RMCA1N  = {model = "rppd", nodes = ["mca1_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMKA    = {model = "npn13G2", nodes = ["VCC", "VCC", "mka"], params = {Nx = 1}}
QMCA2   = {model = "npn13G2", nodes = ["mka", "mca1", "mca2"], params = {Nx = 1}}
RMCA2   = {model = "rppd", nodes = ["mca2", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMCA2N  = {model = "npn13G2", nodes = ["mka", "mca1_n", "mca2_n"], params = {Nx = 1}}
RMCA2N  = {model = "rppd", nodes = ["mca2_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
RMVA    = {model = "rppd", nodes = ["VB", "mvba"], params = {w = 5e-07, l = 7.6e-06, b = 0, m = 1}}
CMVA    = {model = "cap_cmim", nodes = ["VEE", "mvba"], params = {w = 8.2e-06, l = 8.2e-06, m = 1}}
TAPMAD  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QMCKAA  = {model = "npn13G2", nodes = ["mea", "mca2", "mtaa"], params = {Nx = 1}}
QMCKAAN = {model = "npn13G2", nodes = ["mhaa", "mca2_n", "mtaa"], params = {Nx = 1}}
QMTAA   = {model = "npn13G2", nodes = ["mtaa", "mvba", "mraa"], params = {Nx = 1}}
RMTAA   = {model = "rppd", nodes = ["mraa", "VEE"], params = {w = 1e-06, l = 6e-07, b = 0, m = 1}}
QMHAAN  = {model = "npn13G2", nodes = ["mqa_n", "mfaa", "mhaa"], params = {Nx = 1}}
QMHAAP  = {model = "npn13G2", nodes = ["mqa", "mfaa_n", "mhaa"], params = {Nx = 1}}
TAPMAAK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPMAAH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QMFAA   = {model = "npn13G2", nodes = ["VCC", "mqa", "mfaa"], params = {Nx = 1}}
RMFAA   = {model = "rppd", nodes = ["mfaa", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMFAAN  = {model = "npn13G2", nodes = ["VCC", "mqa_n", "mfaa_n"], params = {Nx = 1}}
RMFAAN  = {model = "rppd", nodes = ["mfaa_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMCKAB  = {model = "npn13G2", nodes = ["mea", "mca2", "mtab"], params = {Nx = 1}}
QMCKABN = {model = "npn13G2", nodes = ["mhab", "mca2_n", "mtab"], params = {Nx = 1}}
QMTAB   = {model = "npn13G2", nodes = ["mtab", "mvba", "mrab"], params = {Nx = 1}}
RMTAB   = {model = "rppd", nodes = ["mrab", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QMHABN  = {model = "npn13G2", nodes = ["mqa_n", "mfab", "mhab"], params = {Nx = 1}}
QMHABP  = {model = "npn13G2", nodes = ["mqa", "mfab_n", "mhab"], params = {Nx = 1}}
TAPMABK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPMABH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QMFAB   = {model = "npn13G2", nodes = ["VCC", "mqb", "mfab"], params = {Nx = 1}}
RMFAB   = {model = "rppd", nodes = ["mfab", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QMFABN  = {model = "npn13G2", nodes = ["VCC", "mqb_n", "mfab_n"], params = {Nx = 1}}
RMFABN  = {model = "rppd", nodes = ["mfab_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QMCKAC  = {model = "npn13G2", nodes = ["mea", "mca2", "mtac"], params = {Nx = 1}}
QMCKACN = {model = "npn13G2", nodes = ["mhac", "mca2_n", "mtac"], params = {Nx = 1}}
QMTAC   = {model = "npn13G2", nodes = ["mtac", "mvba", "mrac"], params = {Nx = 1}}
RMTAC   = {model = "rppd", nodes = ["mrac", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QMHACN  = {model = "npn13G2", nodes = ["mqa_n", "mfac", "mhac"], params = {Nx = 1}}
QMHACP  = {model = "npn13G2", nodes = ["mqa", "mfac_n", "mhac"], params = {Nx = 1}}
TAPMACK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPMACH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QMFAC   = {model = "npn13G2", nodes = ["VCC", "mqc", "mfac"], params = {Nx = 1}}
RMFAC   = {model = "rppd", nodes = ["mfac", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QMFACN  = {model = "npn13G2", nodes = ["VCC", "mqc_n", "mfac_n"], params = {Nx = 1}}
RMFACN  = {model = "rppd", nodes = ["mfac_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
RMLBP   = {model = "rppd", nodes = ["VCC", "mqb"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
RMLBN   = {model = "rppd", nodes = ["VCC", "mqb_n"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
QMDBN   = {model = "npn13G2", nodes = ["mqb_n", "mdl", "meb"], params = {Nx = 1}}
QMDBP   = {model = "npn13G2", nodes = ["mqb", "mdl_n", "meb"], params = {Nx = 1}}
QMCB1   = {model = "npn13G2", nodes = ["VCC", "CLK_N", "mcb1"], params = {Nx = 1}}
RMCB1   = {model = "rppd", nodes = ["mcb1", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMCB1N  = {model = "npn13G2", nodes = ["VCC", "CLK", "mcb1_n"], params = {Nx = 1}}
RMCB1N  = {model = "rppd", nodes = ["mcb1_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMKB    = {model = "npn13G2", nodes = ["VCC", "VCC", "mkb"], params = {Nx = 1}}
QMCB2   = {model = "npn13G2", nodes = ["mkb", "mcb1", "mcb2"], params = {Nx = 1}}
RMCB2   = {model = "rppd", nodes = ["mcb2", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMCB2N  = {model = "npn13G2", nodes = ["mkb", "mcb1_n", "mcb2_n"], params = {Nx = 1}}
RMCB2N  = {model = "rppd", nodes = ["mcb2_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
RMVB    = {model = "rppd", nodes = ["VB", "mvbb"], params = {w = 5e-07, l = 7.6e-06, b = 0, m = 1}}
CMVB    = {model = "cap_cmim", nodes = ["VEE", "mvbb"], params = {w = 8.2e-06, l = 8.2e-06, m = 1}}
TAPMBD  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QMCKBA  = {model = "npn13G2", nodes = ["meb", "mcb2", "mtba"], params = {Nx = 1}}
QMCKBAN = {model = "npn13G2", nodes = ["mhba", "mcb2_n", "mtba"], params = {Nx = 1}}
QMTBA   = {model = "npn13G2", nodes = ["mtba", "mvbb", "mrba"], params = {Nx = 1}}
RMTBA   = {model = "rppd", nodes = ["mrba", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QMHBAN  = {model = "npn13G2", nodes = ["mqb_n", "mfba", "mhba"], params = {Nx = 1}}
QMHBAP  = {model = "npn13G2", nodes = ["mqb", "mfba_n", "mhba"], params = {Nx = 1}}
TAPMBAK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPMBAH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QMFBA   = {model = "npn13G2", nodes = ["VCC", "mqa", "mfba"], params = {Nx = 1}}
RMFBA   = {model = "rppd", nodes = ["mfba", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QMFBAN  = {model = "npn13G2", nodes = ["VCC", "mqa_n", "mfba_n"], params = {Nx = 1}}
RMFBAN  = {model = "rppd", nodes = ["mfba_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QMCKBB  = {model = "npn13G2", nodes = ["meb", "mcb2", "mtbb"], params = {Nx = 1}}
QMCKBBN = {model = "npn13G2", nodes = ["mhbb", "mcb2_n", "mtbb"], params = {Nx = 1}}
QMTBB   = {model = "npn13G2", nodes = ["mtbb", "mvbb", "mrbb"], params = {Nx = 1}}
RMTBB   = {model = "rppd", nodes = ["mrbb", "VEE"], params = {w = 1e-06, l = 6e-07, b = 0, m = 1}}
QMHBBN  = {model = "npn13G2", nodes = ["mqb_n", "mfbb", "mhbb"], params = {Nx = 1}}
QMHBBP  = {model = "npn13G2", nodes = ["mqb", "mfbb_n", "mhbb"], params = {Nx = 1}}
TAPMBBK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPMBBH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QMFBB   = {model = "npn13G2", nodes = ["VCC", "mqb", "mfbb"], params = {Nx = 1}}
RMFBB   = {model = "rppd", nodes = ["mfbb", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMFBBN  = {model = "npn13G2", nodes = ["VCC", "mqb_n", "mfbb_n"], params = {Nx = 1}}
RMFBBN  = {model = "rppd", nodes = ["mfbb_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMCKBC  = {model = "npn13G2", nodes = ["meb", "mcb2", "mtbc"], params = {Nx = 1}}
QMCKBCN = {model = "npn13G2", nodes = ["mhbc", "mcb2_n", "mtbc"], params = {Nx = 1}}
QMTBC   = {model = "npn13G2", nodes = ["mtbc", "mvbb", "mrbc"], params = {Nx = 1}}
RMTBC   = {model = "rppd", nodes = ["mrbc", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QMHBCN  = {model = "npn13G2", nodes = ["mqb_n", "mfbc", "mhbc"], params = {Nx = 1}}
QMHBCP  = {model = "npn13G2", nodes = ["mqb", "mfbc_n", "mhbc"], params = {Nx = 1}}
TAPMBCK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPMBCH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QMFBC   = {model = "npn13G2", nodes = ["VCC", "mqc", "mfbc"], params = {Nx = 1}}
RMFBC   = {model = "rppd", nodes = ["mfbc", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QMFBCN  = {model = "npn13G2", nodes = ["VCC", "mqc_n", "mfbc_n"], params = {Nx = 1}}
RMFBCN  = {model = "rppd", nodes = ["mfbc_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
RMLCP   = {model = "rppd", nodes = ["VCC", "mqc"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
RMLCN   = {model = "rppd", nodes = ["VCC", "mqc_n"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
QMDCN   = {model = "npn13G2", nodes = ["mqc_n", "mdl", "mec"], params = {Nx = 1}}
QMDCP   = {model = "npn13G2", nodes = ["mqc", "mdl_n", "mec"], params = {Nx = 1}}
QMCC1   = {model = "npn13G2", nodes = ["VCC", "CLK_N", "mcc1"], params = {Nx = 1}}
RMCC1   = {model = "rppd", nodes = ["mcc1", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMCC1N  = {model = "npn13G2", nodes = ["VCC", "CLK", "mcc1_n"], params = {Nx = 1}}
RMCC1N  = {model = "rppd", nodes = ["mcc1_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMKC    = {model = "npn13G2", nodes = ["VCC", "VCC", "mkc"], params = {Nx = 1}}
QMCC2   = {model = "npn13G2", nodes = ["mkc", "mcc1", "mcc2"], params = {Nx = 1}}
RMCC2   = {model = "rppd", nodes = ["mcc2", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMCC2N  = {model = "npn13G2", nodes = ["mkc", "mcc1_n", "mcc2_n"], params = {Nx = 1}}
RMCC2N  = {model = "rppd", nodes = ["mcc2_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
RMVC    = {model = "rppd", nodes = ["VB", "mvbc"], params = {w = 5e-07, l = 7.6e-06, b = 0, m = 1}}
CMVC    = {model = "cap_cmim", nodes = ["VEE", "mvbc"], params = {w = 8.2e-06, l = 8.2e-06, m = 1}}
TAPMCD  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QMCKCA  = {model = "npn13G2", nodes = ["mec", "mcc2", "mtca"], params = {Nx = 1}}
QMCKCAN = {model = "npn13G2", nodes = ["mhca", "mcc2_n", "mtca"], params = {Nx = 1}}
QMTCA   = {model = "npn13G2", nodes = ["mtca", "mvbc", "mrca"], params = {Nx = 1}}
RMTCA   = {model = "rppd", nodes = ["mrca", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QMHCAN  = {model = "npn13G2", nodes = ["mqc_n", "mfca", "mhca"], params = {Nx = 1}}
QMHCAP  = {model = "npn13G2", nodes = ["mqc", "mfca_n", "mhca"], params = {Nx = 1}}
TAPMCAK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPMCAH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QMFCA   = {model = "npn13G2", nodes = ["VCC", "mqa", "mfca"], params = {Nx = 1}}
RMFCA   = {model = "rppd", nodes = ["mfca", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QMFCAN  = {model = "npn13G2", nodes = ["VCC", "mqa_n", "mfca_n"], params = {Nx = 1}}
RMFCAN  = {model = "rppd", nodes = ["mfca_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QMCKCB  = {model = "npn13G2", nodes = ["mec", "mcc2", "mtcb"], params = {Nx = 1}}
QMCKCBN = {model = "npn13G2", nodes = ["mhcb", "mcc2_n", "mtcb"], params = {Nx = 1}}
QMTCB   = {model = "npn13G2", nodes = ["mtcb", "mvbc", "mrcb"], params = {Nx = 1}}
RMTCB   = {model = "rppd", nodes = ["mrcb", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QMHCBN  = {model = "npn13G2", nodes = ["mqc_n", "mfcb", "mhcb"], params = {Nx = 1}}
QMHCBP  = {model = "npn13G2", nodes = ["mqc", "mfcb_n", "mhcb"], params = {Nx = 1}}
TAPMCBK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPMCBH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QMFCB   = {model = "npn13G2", nodes = ["VCC", "mqb", "mfcb"], params = {Nx = 1}}
RMFCB   = {model = "rppd", nodes = ["mfcb", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QMFCBN  = {model = "npn13G2", nodes = ["VCC", "mqb_n", "mfcb_n"], params = {Nx = 1}}
RMFCBN  = {model = "rppd", nodes = ["mfcb_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QMCKCC  = {model = "npn13G2", nodes = ["mec", "mcc2", "mtcc"], params = {Nx = 1}}
QMCKCCN = {model = "npn13G2", nodes = ["mhcc", "mcc2_n", "mtcc"], params = {Nx = 1}}
QMTCC   = {model = "npn13G2", nodes = ["mtcc", "mvbc", "mrcc"], params = {Nx = 1}}
RMTCC   = {model = "rppd", nodes = ["mrcc", "VEE"], params = {w = 1e-06, l = 6e-07, b = 0, m = 1}}
QMHCCN  = {model = "npn13G2", nodes = ["mqc_n", "mfcc", "mhcc"], params = {Nx = 1}}
QMHCCP  = {model = "npn13G2", nodes = ["mqc", "mfcc_n", "mhcc"], params = {Nx = 1}}
TAPMCCK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPMCCH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QMFCC   = {model = "npn13G2", nodes = ["VCC", "mqc", "mfcc"], params = {Nx = 1}}
RMFCC   = {model = "rppd", nodes = ["mfcc", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QMFCCN  = {model = "npn13G2", nodes = ["VCC", "mqc_n", "mfcc_n"], params = {Nx = 1}}
RMFCCN  = {model = "rppd", nodes = ["mfcc_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
RSLAP   = {model = "rppd", nodes = ["VCC", "sqa"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
RSLAN   = {model = "rppd", nodes = ["VCC", "sqa_n"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
QSDAN   = {model = "npn13G2", nodes = ["sqa_n", "mfaa", "sea"], params = {Nx = 1}}
QSDAP   = {model = "npn13G2", nodes = ["sqa", "mfaa_n", "sea"], params = {Nx = 1}}
QSCA1   = {model = "npn13G2", nodes = ["VCC", "CLK", "sca1"], params = {Nx = 1}}
RSCA1   = {model = "rppd", nodes = ["sca1", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSCA1N  = {model = "npn13G2", nodes = ["VCC", "CLK_N", "sca1_n"], params = {Nx = 1}}
RSCA1N  = {model = "rppd", nodes = ["sca1_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSKA    = {model = "npn13G2", nodes = ["VCC", "VCC", "ska"], params = {Nx = 1}}
QSCA2   = {model = "npn13G2", nodes = ["ska", "sca1", "sca2"], params = {Nx = 1}}
RSCA2   = {model = "rppd", nodes = ["sca2", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSCA2N  = {model = "npn13G2", nodes = ["ska", "sca1_n", "sca2_n"], params = {Nx = 1}}
RSCA2N  = {model = "rppd", nodes = ["sca2_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
RSVA    = {model = "rppd", nodes = ["VB", "svba"], params = {w = 5e-07, l = 7.6e-06, b = 0, m = 1}}
CSVA    = {model = "cap_cmim", nodes = ["VEE", "svba"], params = {w = 8.2e-06, l = 8.2e-06, m = 1}}
TAPSAD  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QSCKAA  = {model = "npn13G2", nodes = ["sea", "sca2", "staa"], params = {Nx = 1}}
QSCKAAN = {model = "npn13G2", nodes = ["shaa", "sca2_n", "staa"], params = {Nx = 1}}
QSTAA   = {model = "npn13G2", nodes = ["staa", "svba", "sraa"], params = {Nx = 1}}
RSTAA   = {model = "rppd", nodes = ["sraa", "VEE"], params = {w = 1e-06, l = 6e-07, b = 0, m = 1}}
QSHAAN  = {model = "npn13G2", nodes = ["sqa_n", "sfaa", "shaa"], params = {Nx = 1}}
QSHAAP  = {model = "npn13G2", nodes = ["sqa", "sfaa_n", "shaa"], params = {Nx = 1}}
TAPSAAK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPSAAH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QSFAA   = {model = "npn13G2", nodes = ["VCC", "sqa", "sfaa"], params = {Nx = 1}}
RSFAA   = {model = "rppd", nodes = ["sfaa", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSFAAN  = {model = "npn13G2", nodes = ["VCC", "sqa_n", "sfaa_n"], params = {Nx = 1}}
RSFAAN  = {model = "rppd", nodes = ["sfaa_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSCKAB  = {model = "npn13G2", nodes = ["sea", "sca2", "stab"], params = {Nx = 1}}
QSCKABN = {model = "npn13G2", nodes = ["shab", "sca2_n", "stab"], params = {Nx = 1}}
QSTAB   = {model = "npn13G2", nodes = ["stab", "svba", "srab"], params = {Nx = 1}}
RSTAB   = {model = "rppd", nodes = ["srab", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QSHABN  = {model = "npn13G2", nodes = ["sqa_n", "sfab", "shab"], params = {Nx = 1}}
QSHABP  = {model = "npn13G2", nodes = ["sqa", "sfab_n", "shab"], params = {Nx = 1}}
TAPSABK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPSABH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QSFAB   = {model = "npn13G2", nodes = ["VCC", "sqb", "sfab"], params = {Nx = 1}}
RSFAB   = {model = "rppd", nodes = ["sfab", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QSFABN  = {model = "npn13G2", nodes = ["VCC", "sqb_n", "sfab_n"], params = {Nx = 1}}
RSFABN  = {model = "rppd", nodes = ["sfab_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QSCKAC  = {model = "npn13G2", nodes = ["sea", "sca2", "stac"], params = {Nx = 1}}
QSCKACN = {model = "npn13G2", nodes = ["shac", "sca2_n", "stac"], params = {Nx = 1}}
QSTAC   = {model = "npn13G2", nodes = ["stac", "svba", "srac"], params = {Nx = 1}}
RSTAC   = {model = "rppd", nodes = ["srac", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QSHACN  = {model = "npn13G2", nodes = ["sqa_n", "sfac", "shac"], params = {Nx = 1}}
QSHACP  = {model = "npn13G2", nodes = ["sqa", "sfac_n", "shac"], params = {Nx = 1}}
TAPSACK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPSACH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QSFAC   = {model = "npn13G2", nodes = ["VCC", "sqc", "sfac"], params = {Nx = 1}}
RSFAC   = {model = "rppd", nodes = ["sfac", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QSFACN  = {model = "npn13G2", nodes = ["VCC", "sqc_n", "sfac_n"], params = {Nx = 1}}
RSFACN  = {model = "rppd", nodes = ["sfac_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QSOAN   = {model = "npn13G2", nodes = ["Q_N", "sfaa", "soa"], params = {Nx = 1}}
QSOAP   = {model = "npn13G2", nodes = ["Q", "sfaa_n", "soa"], params = {Nx = 1}}
QSDOA   = {model = "npn13G2", nodes = ["soa", "soa", "stoa"], params = {Nx = 1}}
QSTOA   = {model = "npn13G2", nodes = ["stoa", "svba", "sroa"], params = {Nx = 1}}
RSTOA   = {model = "rppd", nodes = ["sroa", "VEE"], params = {w = 1e-06, l = 8.9e-07, b = 0, m = 1}}
TAPSOA  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
RSLBP   = {model = "rppd", nodes = ["VCC", "sqb"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
RSLBN   = {model = "rppd", nodes = ["VCC", "sqb_n"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
QSDBN   = {model = "npn13G2", nodes = ["sqb_n", "mfbb", "seb"], params = {Nx = 1}}
QSDBP   = {model = "npn13G2", nodes = ["sqb", "mfbb_n", "seb"], params = {Nx = 1}}
QSCB1   = {model = "npn13G2", nodes = ["VCC", "CLK", "scb1"], params = {Nx = 1}}
RSCB1   = {model = "rppd", nodes = ["scb1", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSCB1N  = {model = "npn13G2", nodes = ["VCC", "CLK_N", "scb1_n"], params = {Nx = 1}}
RSCB1N  = {model = "rppd", nodes = ["scb1_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSKB    = {model = "npn13G2", nodes = ["VCC", "VCC", "skb"], params = {Nx = 1}}
QSCB2   = {model = "npn13G2", nodes = ["skb", "scb1", "scb2"], params = {Nx = 1}}
RSCB2   = {model = "rppd", nodes = ["scb2", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSCB2N  = {model = "npn13G2", nodes = ["skb", "scb1_n", "scb2_n"], params = {Nx = 1}}
RSCB2N  = {model = "rppd", nodes = ["scb2_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
RSVB    = {model = "rppd", nodes = ["VB", "svbb"], params = {w = 5e-07, l = 7.6e-06, b = 0, m = 1}}
CSVB    = {model = "cap_cmim", nodes = ["VEE", "svbb"], params = {w = 8.2e-06, l = 8.2e-06, m = 1}}
TAPSBD  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QSCKBA  = {model = "npn13G2", nodes = ["seb", "scb2", "stba"], params = {Nx = 1}}
QSCKBAN = {model = "npn13G2", nodes = ["shba", "scb2_n", "stba"], params = {Nx = 1}}
QSTBA   = {model = "npn13G2", nodes = ["stba", "svbb", "srba"], params = {Nx = 1}}
RSTBA   = {model = "rppd", nodes = ["srba", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QSHBAN  = {model = "npn13G2", nodes = ["sqb_n", "sfba", "shba"], params = {Nx = 1}}
QSHBAP  = {model = "npn13G2", nodes = ["sqb", "sfba_n", "shba"], params = {Nx = 1}}
TAPSBAK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPSBAH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QSFBA   = {model = "npn13G2", nodes = ["VCC", "sqa", "sfba"], params = {Nx = 1}}
RSFBA   = {model = "rppd", nodes = ["sfba", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QSFBAN  = {model = "npn13G2", nodes = ["VCC", "sqa_n", "sfba_n"], params = {Nx = 1}}
RSFBAN  = {model = "rppd", nodes = ["sfba_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QSCKBB  = {model = "npn13G2", nodes = ["seb", "scb2", "stbb"], params = {Nx = 1}}
QSCKBBN = {model = "npn13G2", nodes = ["shbb", "scb2_n", "stbb"], params = {Nx = 1}}
QSTBB   = {model = "npn13G2", nodes = ["stbb", "svbb", "srbb"], params = {Nx = 1}}
RSTBB   = {model = "rppd", nodes = ["srbb", "VEE"], params = {w = 1e-06, l = 6e-07, b = 0, m = 1}}
QSHBBN  = {model = "npn13G2", nodes = ["sqb_n", "sfbb", "shbb"], params = {Nx = 1}}
QSHBBP  = {model = "npn13G2", nodes = ["sqb", "sfbb_n", "shbb"], params = {Nx = 1}}
TAPSBBK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPSBBH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QSFBB   = {model = "npn13G2", nodes = ["VCC", "sqb", "sfbb"], params = {Nx = 1}}
RSFBB   = {model = "rppd", nodes = ["sfbb", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSFBBN  = {model = "npn13G2", nodes = ["VCC", "sqb_n", "sfbb_n"], params = {Nx = 1}}
RSFBBN  = {model = "rppd", nodes = ["sfbb_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSCKBC  = {model = "npn13G2", nodes = ["seb", "scb2", "stbc"], params = {Nx = 1}}
QSCKBCN = {model = "npn13G2", nodes = ["shbc", "scb2_n", "stbc"], params = {Nx = 1}}
QSTBC   = {model = "npn13G2", nodes = ["stbc", "svbb", "srbc"], params = {Nx = 1}}
RSTBC   = {model = "rppd", nodes = ["srbc", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QSHBCN  = {model = "npn13G2", nodes = ["sqb_n", "sfbc", "shbc"], params = {Nx = 1}}
QSHBCP  = {model = "npn13G2", nodes = ["sqb", "sfbc_n", "shbc"], params = {Nx = 1}}
TAPSBCK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPSBCH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QSFBC   = {model = "npn13G2", nodes = ["VCC", "sqc", "sfbc"], params = {Nx = 1}}
RSFBC   = {model = "rppd", nodes = ["sfbc", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QSFBCN  = {model = "npn13G2", nodes = ["VCC", "sqc_n", "sfbc_n"], params = {Nx = 1}}
RSFBCN  = {model = "rppd", nodes = ["sfbc_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QSOBN   = {model = "npn13G2", nodes = ["Q_N", "sfbb", "sob"], params = {Nx = 1}}
QSOBP   = {model = "npn13G2", nodes = ["Q", "sfbb_n", "sob"], params = {Nx = 1}}
QSDOB   = {model = "npn13G2", nodes = ["sob", "sob", "stob"], params = {Nx = 1}}
QSTOB   = {model = "npn13G2", nodes = ["stob", "svbb", "srob"], params = {Nx = 1}}
RSTOB   = {model = "rppd", nodes = ["srob", "VEE"], params = {w = 1e-06, l = 8.9e-07, b = 0, m = 1}}
TAPSOB  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
RSLCP   = {model = "rppd", nodes = ["VCC", "sqc"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
RSLCN   = {model = "rppd", nodes = ["VCC", "sqc_n"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
QSDCN   = {model = "npn13G2", nodes = ["sqc_n", "mfcc", "sec"], params = {Nx = 1}}
QSDCP   = {model = "npn13G2", nodes = ["sqc", "mfcc_n", "sec"], params = {Nx = 1}}
QSCC1   = {model = "npn13G2", nodes = ["VCC", "CLK", "scc1"], params = {Nx = 1}}
RSCC1   = {model = "rppd", nodes = ["scc1", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSCC1N  = {model = "npn13G2", nodes = ["VCC", "CLK_N", "scc1_n"], params = {Nx = 1}}
RSCC1N  = {model = "rppd", nodes = ["scc1_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSKC    = {model = "npn13G2", nodes = ["VCC", "VCC", "skc"], params = {Nx = 1}}
QSCC2   = {model = "npn13G2", nodes = ["skc", "scc1", "scc2"], params = {Nx = 1}}
RSCC2   = {model = "rppd", nodes = ["scc2", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSCC2N  = {model = "npn13G2", nodes = ["skc", "scc1_n", "scc2_n"], params = {Nx = 1}}
RSCC2N  = {model = "rppd", nodes = ["scc2_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
RSVC    = {model = "rppd", nodes = ["VB", "svbc"], params = {w = 5e-07, l = 7.6e-06, b = 0, m = 1}}
CSVC    = {model = "cap_cmim", nodes = ["VEE", "svbc"], params = {w = 8.2e-06, l = 8.2e-06, m = 1}}
TAPSCD  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QSCKCA  = {model = "npn13G2", nodes = ["sec", "scc2", "stca"], params = {Nx = 1}}
QSCKCAN = {model = "npn13G2", nodes = ["shca", "scc2_n", "stca"], params = {Nx = 1}}
QSTCA   = {model = "npn13G2", nodes = ["stca", "svbc", "srca"], params = {Nx = 1}}
RSTCA   = {model = "rppd", nodes = ["srca", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QSHCAN  = {model = "npn13G2", nodes = ["sqc_n", "sfca", "shca"], params = {Nx = 1}}
QSHCAP  = {model = "npn13G2", nodes = ["sqc", "sfca_n", "shca"], params = {Nx = 1}}
TAPSCAK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPSCAH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QSFCA   = {model = "npn13G2", nodes = ["VCC", "sqa", "sfca"], params = {Nx = 1}}
RSFCA   = {model = "rppd", nodes = ["sfca", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QSFCAN  = {model = "npn13G2", nodes = ["VCC", "sqa_n", "sfca_n"], params = {Nx = 1}}
RSFCAN  = {model = "rppd", nodes = ["sfca_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QSCKCB  = {model = "npn13G2", nodes = ["sec", "scc2", "stcb"], params = {Nx = 1}}
QSCKCBN = {model = "npn13G2", nodes = ["shcb", "scc2_n", "stcb"], params = {Nx = 1}}
QSTCB   = {model = "npn13G2", nodes = ["stcb", "svbc", "srcb"], params = {Nx = 1}}
RSTCB   = {model = "rppd", nodes = ["srcb", "VEE"], params = {w = 1e-06, l = 1.13e-06, b = 0, m = 1}}
QSHCBN  = {model = "npn13G2", nodes = ["sqc_n", "sfcb", "shcb"], params = {Nx = 1}}
QSHCBP  = {model = "npn13G2", nodes = ["sqc", "sfcb_n", "shcb"], params = {Nx = 1}}
TAPSCBK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPSCBH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QSFCB   = {model = "npn13G2", nodes = ["VCC", "sqb", "sfcb"], params = {Nx = 1}}
RSFCB   = {model = "rppd", nodes = ["sfcb", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QSFCBN  = {model = "npn13G2", nodes = ["VCC", "sqb_n", "sfcb_n"], params = {Nx = 1}}
RSFCBN  = {model = "rppd", nodes = ["sfcb_n", "VEE"], params = {w = 5e-07, l = 4e-05, b = 0, m = 1}}
QSCKCC  = {model = "npn13G2", nodes = ["sec", "scc2", "stcc"], params = {Nx = 1}}
QSCKCCN = {model = "npn13G2", nodes = ["shcc", "scc2_n", "stcc"], params = {Nx = 1}}
QSTCC   = {model = "npn13G2", nodes = ["stcc", "svbc", "srcc"], params = {Nx = 1}}
RSTCC   = {model = "rppd", nodes = ["srcc", "VEE"], params = {w = 1e-06, l = 6e-07, b = 0, m = 1}}
QSHCCN  = {model = "npn13G2", nodes = ["sqc_n", "sfcc", "shcc"], params = {Nx = 1}}
QSHCCP  = {model = "npn13G2", nodes = ["sqc", "sfcc_n", "shcc"], params = {Nx = 1}}
TAPSCCK = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
TAPSCCH = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
QSFCC   = {model = "npn13G2", nodes = ["VCC", "sqc", "sfcc"], params = {Nx = 1}}
RSFCC   = {model = "rppd", nodes = ["sfcc", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSFCCN  = {model = "npn13G2", nodes = ["VCC", "sqc_n", "sfcc_n"], params = {Nx = 1}}
RSFCCN  = {model = "rppd", nodes = ["sfcc_n", "VEE"], params = {w = 1e-06, l = 2.29e-05, b = 0, m = 1}}
QSOCN   = {model = "npn13G2", nodes = ["Q_N", "sfcc", "soc"], params = {Nx = 1}}
QSOCP   = {model = "npn13G2", nodes = ["Q", "sfcc_n", "soc"], params = {Nx = 1}}
QSDOC   = {model = "npn13G2", nodes = ["soc", "soc", "stoc"], params = {Nx = 1}}
QSTOC   = {model = "npn13G2", nodes = ["stoc", "svbc", "sroc"], params = {Nx = 1}}
RSTOC   = {model = "rppd", nodes = ["sroc", "VEE"], params = {w = 1e-06, l = 8.9e-07, b = 0, m = 1}}
TAPSOC  = {model = "ptap1", nodes = ["VEE", "sub!"], params = {w = 1.0222e-06, l = 4.59978e-05}}
RSLOP   = {model = "rppd", nodes = ["VCC", "Q"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
RSLON   = {model = "rppd", nodes = ["VCC", "Q_N"], params = {w = 2e-06, l = 2.815e-06, b = 0, m = 1}}
