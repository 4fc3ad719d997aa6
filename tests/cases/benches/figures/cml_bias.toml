# ==============================================================================
# cml_bias.toml: figures that the dc bench prints for cml_bias
# ==============================================================================
# Names follow the cell's name and an underscore, in the order printed.

dc = ["vce_on_max_v", "vcb_max_v", "vbc_fwd_max_v", "vbc_int_fwd_max_v"]
