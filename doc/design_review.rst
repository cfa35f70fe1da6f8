Design review cases
===================

Cases found by reading the plan and the specification, kept with what the project did about each. The
review table of the plan's own findings (R1 to R10) is doc/review.md.

Level shifter at its worst supply and process pairing
------------------------------------------------------

:Case: The shifter flips only when its NMOS, with VDDL on its gate, overpowers a cross-coupled PMOS that
   has the full VDDA of gate drive. The plan sized it at ss, -40 C, which weakens both sides. With slow
   NMOS and fast PMOS (the kit's ``mos_sf``) the pull-down is as weak but the load it fights is stronger;
   a shifter that only just flips at ss could flip late or stay stuck there, and a stuck rst, samp or DAC
   bit leaves the column dead. The column's three corners move NMOS and PMOS together and give VDDL
   1.08 V only with VDDA 3.0 V, so no row of the specification reaches this pairing.
:Held for the plan: yes. The cell itself was sized with its pull-downs against the load at both ss and
   sf, cold, VDDA 3.6 V and VDDL 1.08 V (the reasons beside MN1, MN2, MP1 and MP2 in cells/lshift.sch).
:Kept as: signoff/lshift.toml, a configuration of its own whose corners are typ, sf_cold_hi (mos_sf,
   -40 C, VDDA 3.6 V, VDDL 1.08 V) and ss_cold_hi (mos_ss, same supplies). Its rows bind the flip time
   of both edges (under 20 ns, the architecture's budget) and the static current of either state (under
   10 nA; a shifter that stops half-flipped draws current) on the shifter's shortest bench
   (benches/lshift_tb.sp: a kit buffer on VDDL drives it, 0.3 pF on each output). ``make test`` runs it.
:Result: ``signoff run signoff/lshift.toml`` (schematic): rise flip 1.87 ns and fall flip 2.37 ns at
   sf_cold_hi, 2.08 ns and 2.90 ns at ss_cold_hi (the worse of the two pairings for this sizing), static
   current at most 0.002 nA; all rows met.
