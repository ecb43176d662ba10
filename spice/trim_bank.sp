.subckt trim_bank latchp latchn trim0 trim1 trim2 trim3 trim4 trim_half vdd vss
* The two sides take complementary bits, so the imbalance is (2 code - 31) units and
* one code step is two units. The search runs with trim_half low and keeps a bit on
* comp = 1, so it ends just below zero. trim_half then adds one unit on the input side,
* half a step, which centres the residual on zero.

* SIZES
* unit: sg13_lv_nmos gate 0.3 um wide and 1.4 um long, one finger. The extracted
*   latch nodes carry about 40 fF of wiring. The short input pair leaves up to 6.0 mV
*   untrimmed at ss_cold, and 1.4 um gives 12.8 mV of range there. The step then reaches
*   2.1 mV at the fast hot corners, so the residual stays within about 1 mV.
* bit k: 2^k fingers of the unit, its plate driven by an inverter of 2^k fingers of
*   sg13_lv_nmos and sg13_lv_pmos 0.3 um by 0.13 um
* half step: one unit with a one-finger inverter on trim_half
* Each plate is driven to VDD when its bit is off. A floating plate settled wherever
* gate and switch leakage balanced, which differed from unit to unit, and moved the
* MSB transition between 0.4 and 1.7 steps under mismatch. The pull-up has the same
* binary width as the switch, so every bit sees the same RC in both states.

* COMPLEMENTS
xmin0 trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip0 trimb0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin1 trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip1 trimb1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin2 trimb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip2 trimb2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin3 trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip3 trimb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin4 trimb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip4 trimb4 trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* INPUT SIDE, TRUE BITS
* a larger code loads the node that the positive input discharges, which raises the trip point
xcn0 platen0 latchn platen0 vss sg13_lv_nmos w=0.3u l=1.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsn0 platen0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xun0 platen0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcn1 platen1 latchn platen1 vss sg13_lv_nmos w=0.6u l=1.4u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
xsn1 platen1 trim1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
xun1 platen1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
xcn2 platen2 latchn platen2 vss sg13_lv_nmos w=1.2u l=1.4u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xsn2 platen2 trim2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xun2 platen2 trim2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xcn3 platen3 latchn platen3 vss sg13_lv_nmos w=2.4u l=1.4u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
xsn3 platen3 trim3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
xun3 platen3 trim3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
xcn4 platen4 latchn platen4 vss sg13_lv_nmos w=4.8u l=1.4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xsn4 platen4 trim4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xun4 platen4 trim4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u

* OTHER SIDE, COMPLEMENT BITS
xcp0 platep0 latchp platep0 vss sg13_lv_nmos w=0.3u l=1.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp0 platep0 trimb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup0 platep0 trimb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp1 platep1 latchp platep1 vss sg13_lv_nmos w=0.6u l=1.4u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
xsp1 platep1 trimb1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
xup1 platep1 trimb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
xcp2 platep2 latchp platep2 vss sg13_lv_nmos w=1.2u l=1.4u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xsp2 platep2 trimb2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xup2 platep2 trimb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xcp3 platep3 latchp platep3 vss sg13_lv_nmos w=2.4u l=1.4u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
xsp3 platep3 trimb3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
xup3 platep3 trimb3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
xcp4 platep4 latchp platep4 vss sg13_lv_nmos w=4.8u l=1.4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xsp4 platep4 trimb4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xup4 platep4 trimb4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u

* HALF STEP
* one unit on the input side, switched in once the search has finished
xch platehalf latchn platehalf vss sg13_lv_nmos w=0.3u l=1.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsh platehalf trim_half vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xuh platehalf trim_half vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
