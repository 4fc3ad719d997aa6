# ==============================================================================
# cml_latch_2.toml: figures that the dc bench prints for cml_latch_2
# ==============================================================================
# Names follow the cell's name and an underscore, in the order printed. The
# tail current of the copies is printed as its least and its greatest value.

dc = ["swing_mv", "tail_ua", "tail_ua", "vce_on_max_v", "vcb_max_v", "vbc_fwd_max_v", "vbc_int_fwd_max_v"]
