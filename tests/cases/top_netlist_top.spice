* a made-up macro for the tests of scripts/top_netlist.py
.subckt mac VDD VSS IN OUT
.ends mac
