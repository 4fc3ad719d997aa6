# ==============================================================================
# xschemrc: kit setup plus the twinrail cell folder
# ==============================================================================
# The kit's rc picks its model and menu paths from PDK, which a shell may have
# set for another kit, so it is pinned here first.
set ::env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
