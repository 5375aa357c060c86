Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification (no simulation was part of that
reading). Each was checked against the benches as built; each that held for the plan is
entered here with what now guards it. The project's review table of the first design review
(R1-R10) is ``docs/review.md``.

S1. The start-up row could pass a cell that never starts
--------------------------------------------------------

*Case.* The startup deck compares the ramped cell with a twin "held on by .ic". ngspice's
``.ic`` only sets node voltages at t = 0; a twin on the same ramped supply starts from zero
like the cell, and with a broken start-up both stay off: their currents agree within 2 %,
settle_us reads 0 and the row passes.

*Held for the plan:* yes, in its design; the dead twin is real. The plan did not say where
the twin's supply comes from. Simulated at typical (scratch copy of bench/startup.spice with
the twin's supply ramped like the cell's, the 4-16 uA check taken out, and
tests/faults/no_startup.patch applied): the twin is dead too (-0.009 uA at the 1 us ramp,
-0.0006 uA at 1 ms, against 4e-5 and 2e-5 uA in the cell). That run still printed
settle_us = 1000, but only because the relative error of two leakage-level currents exceeds
2 %: a catch by the noise of dead cells, not by the bench's design.

*Now.* ``bench/startup.spice`` powers the twin from a constant supply at the corner's vdd from
t = 0, starts it at its operating point by ``.ic``, and prints settle_us = 1000 unless the
twin's bias current lies within 4-16 uA (0.5x-2x the 8 uA design current), so a dead twin
cannot pass. The planted fault ``tests/faults/no_startup.patch`` (the start-up devices
removed) must fail row ``startup``: it is a ``[[fault]]`` of ``signoff/shaft_trip.toml``, and
the project's own row ``startup_twin`` holds the twin's current to 4-16 uA in every run. With
the fault, the bench as built reads settle_us = 1000 with the twin at 7.78 uA (typical, both
ramps).

S2. The steps bench could pass without the output ever operating
----------------------------------------------------------------

*Case.* The sequence 0, +4.5, 0, -4.5, 0 mT starts from an undefined state. If out starts
high, the +4.5 mT step needs no switch, so a chain (or a mismatch sample) that never operates
passes; and an error count of late switches and changes at 0 mT scores a stuck output 0.

*Held for the plan:* yes.

*Now.* ``bench/steps.spice`` starts with -4.5 mT and requires out low at the end of it; then
0, +4.5, 0, -4.5, 0 mT. ``bench/post/chain.py steps`` counts as an error: out not low after the
first level, a missing transition after a +-4.5 mT step, a first transition in the wrong
direction, one later than 20 us after the step, any further transition in a level, and any
change at 0 mT; latency_us reads 1000 when a switch never comes. Tests in
``tests/test_chain.py`` cover a stuck-low and a stuck-high output, a late switch, a glitch at
0 mT and a start from the high state. The project's own rows ``steps_operate`` (every corner)
and ``steps_operate_mismatch`` (40 samples at slow_cold) hold latency_us, which reads 1000 when
a switch never comes, to 20 us.
