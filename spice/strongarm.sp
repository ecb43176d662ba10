.subckt strongarm inp inn strobe outp outn latchp latchn vdd vss
* TAIL SWITCH
xmt tail strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* INPUT PAIR
* four replica widths, 6 mV sigma at the latch, below 1 mV at the input
xm1 latchn inp tail vss sg13_lv_nmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm2 latchp inn tail vss sg13_lv_nmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* CROSS-COUPLED PAIRS
xm3 outn outp latchn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 outp outn latchp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESET
xm7 outn strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 outp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9 latchn strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 latchp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LATCH NODE LOAD
* A 2 um by 2 um gate on each integration node. Fixed capacitance there makes the
* trim units larger for the same step, so their mismatch is a smaller share of a step.
xmln vss latchn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlp vss latchp vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
