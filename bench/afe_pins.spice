* shaft-trip front end (hall_afe) under test, tester inputs through 1 kOhm from the deck's *_s sources
rten ten_s test_en 1k
rsign sign_s sign 1k
rd5 d5_s d5 1k
rd4 d4_s d4 1k
rd3 d3_s d3 1k
rd2 d2_s d2 1k
rd1 d1_s d1 1k
rd0 d0_s d0 1k

xdut vdd 0 clk clkb iref a b c d test_en sign d5 d4 d3 d2 d1 d0 out hall_afe
cout out 0 1p
