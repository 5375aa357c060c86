# sizing

`gmid.py` sweeps V_GS of sky130_fd_pr__nfet_01v8 and pfet_01v8 (W = 5 um, |V_DS| = 0.6 V,
V_SB = 0) at L = 0.15, 0.5, 1, 2, 4 and 8 um on the kit's continuous models
($PDK_ROOT/sky130A/libs.tech/combined/continuous/sky130.lib.spice, section tt, 27 C by default)
and writes gm/ID, ID/W and gm/gds to `build/sizing/nfet_01v8_tt.csv` and `pfet_01v8_tt.csv`
(columns l_um, vgs_v, id_a, gm_s, gds_s, gm_id_per_v, id_w_a_per_um, gm_gds). It prints ID/W and
gm/gds at gm/ID = 5, 10, 15 and 20 /V for each L, and exits non-zero if ngspice fails or writes no
data. numpy only.

    python3 sizing/gmid.py                       # tt, 27 C
    python3 sizing/gmid.py --section ss --temp -40

The device comments in spice/bias_cgm.spice and spice/ina.spice cite these tables (tt, 27 C):
pfet L = 2 um at gm/ID 16 /V runs 0.10 uA/um with gm/gds ~540 (the constant-gm unit and every
PMOS of the amplifier); nfet L = 8 um at 0.49 uA/um gives gm/ID 10.6 /V, gm/gds ~340 (the
bias cell's NMOS mirror).
