# Captured nodecap run

These files are what one run of the nodecap bench wrote, `signoff sim signoff/cml_dff_2.toml nodecap --schematic --corner tt_27 --at temp=125 -D dff=build/dff/one_to_one/wired` (2026-12-21), with cells.spice the netlist that signoff gave the run. The raw and show files were cut down to the vectors and devices that tests/test_nodecap.py reads. The tests' hand figures are worked from the values printed here.
