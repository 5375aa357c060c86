* shaft_trip: the front end with its test-mode sequencer
* hall_afe and one view of seq come from the includer: spice/seq_gates.spice (kit cells, the
* view for LVS) or spice/seq_cosim.spice (the gate netlist in Icarus, bench testmode)

.subckt shaft_trip vdd vss clk clkb iref a b c d test_en start5 start4 start3 start2 start1 start0
+ out trip5 trip4 trip3 trip2 trip1 trip0 done

xafe vdd vss clk clkb iref a b c d test_en sign d5 d4 d3 d2 d1 d0 out hall_afe

* rst_n is test_en, synchronised inside seq
xseq clk done out test_en sign test_en d5 d4 d3 d2 d1 d0
+ start5 start4 start3 start2 start1 start0 trip5 trip4 trip3 trip2 trip1 trip0 vdd vss seq
.ends shaft_trip
