.subckt preamp inp inn outp outn nbias vdd vss
* INPUT PAIR
* gm/ID above 24 at 4 uA in every corner (sg13_lv_nmos.csv, L 1 um), 32 um2 for 1 mV sigma
xm1 outn inp tail vss sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xm2 outp inn tail vss sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* TAIL
* four copies of the bias replica over a quarter of its source resistor give four times the bias current
xmt1 tail nbias degen vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2 tail nbias degen vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt3 tail nbias degen vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt4 tail nbias degen vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrt1 degen vss vss rppd w=0.5u l=88u b=0

* LOADS
* two bias units each, so half the tail current drops what the bias resistor drops
xrl1 vdd loadn vss rppd w=0.5u l=88u b=0
xrl2 loadn outn vss rppd w=0.5u l=88u b=0
xrl3 vdd loadp vss rppd w=0.5u l=88u b=0
xrl4 loadp outp vss rppd w=0.5u l=88u b=0

* OUTPUT CAPACITORS
* 100 fF each keeps kT/C at the output small against the gain
xcn outn vss cap_cmim w=8.2u l=8.2u
xcp outp vss cap_cmim w=8.2u l=8.2u
.ends
