.subckt bias vdd vss nbias
* The current is (VDD - replica)/R with no loop, so the preamp output common mode
* tracks the latch pair threshold at every corner. The branch holds eight rppd
* units, each half a preamp load.
* A unit is folded into six legs of 14.06 um. The model adds its five bends, which
* gives the 88 um of an unfolded unit, and the drawn cell keeps these l and b.

* TOP RESISTOR
* four units make twice the preamp load, which matches the 4:1 tail mirror
xrb1 vdd top1 vss rppd w=0.5u l=14.06u b=5
xrb2 top1 top2 vss rppd w=0.5u l=14.06u b=5
xrb3 top2 top3 vss rppd w=0.5u l=14.06u b=5
xrb4 top3 nbias vss rppd w=0.5u l=14.06u b=5

* LATCH PAIR REPLICA
* a quarter of the latch input device, gm/ID 22 at 2 uA and ss_cold (sg13_lv_nmos.csv, L 0.2 um)
xmr nbias nbias source vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LEVEL SHIFT
* Four units lift the preamp output 0.3 to 0.4 V above the replica. With two, the
* input pair ran out of drain voltage at ff_hot_low, where its threshold is lowest.
* The same drop in the tail degeneration makes the mirror insensitive to its drain.
xrs1 source shift1 vss rppd w=0.5u l=14.06u b=5
xrs2 shift1 shift2 vss rppd w=0.5u l=14.06u b=5
xrs3 shift2 shift3 vss rppd w=0.5u l=14.06u b=5
xrs4 shift3 vss vss rppd w=0.5u l=14.06u b=5
.ends
