.subckt preamp inp inn outp outn nbias vdd vss
* INPUT PAIR
* Short and narrow against gate leakage onto the held top plates. At 0.5 um the gate
* current of the conducting half barely grows with width, and the overlap current of
* the off half grows with width. 6 um2 gives about 2.2 mV sigma, within the trim range.
xm1 outn inp tail vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xm2 outp inn tail vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* TAIL
* four copies of the bias replica over a quarter of its source resistor give four times the bias current
xmt1 tail nbias degen vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2 tail nbias degen vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt3 tail nbias degen vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt4 tail nbias degen vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrt1 degen vss vss rppd w=0.5u l=14.06u b=5

* LOADS
* rppd units folded as in bias.sp, 88 um each once the bends are counted
* two bias units each, so half the tail current drops what the bias resistor drops
xrl1 vdd loadn vss rppd w=0.5u l=14.06u b=5
xrl2 loadn outn vss rppd w=0.5u l=14.06u b=5
xrl3 vdd loadp vss rppd w=0.5u l=14.06u b=5
xrl4 loadp outp vss rppd w=0.5u l=14.06u b=5

* OUTPUT CAPACITORS
* 100 fF each keeps kT/C at the output small against the gain
xcn outn vss cap_cmim w=8.2u l=8.2u
xcp outp vss cap_cmim w=8.2u l=8.2u
* OUTPUT CLAMPS
* Fully steered, the conducting half pulls its drain down to its source, and its whole
* channel leaks from the gate (360 pA at ff_hot_low, plate at 1.0 V). Each follower lifts
* the low output from vdd once the outputs part by more than a threshold, and the diode
* pair holds the high output down. With both, the gate current falls to about 11 pA.
* Both stay off at balance.
xmf1 vdd outn outp vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmf2 vdd outp outn vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmd1 outp outp outn vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd2 outn outn outp vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends
