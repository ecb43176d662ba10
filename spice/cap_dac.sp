.subckt cap_dac vin even odd vcm top sample sampleb reset resetb ge0 geb0 ge1 geb1 ge2 geb2 ge3 geb3 go0 gob0 go1 gob1 go2 gob2 go3 gob3 vdd vss
* ARRAY
* unit 7 um x 7 um, 74 fF, eight units give 0.59 pF
xc0a top bottom0 cap_cmim w=7u l=7u
xc0b top bottom0 cap_cmim w=7u l=7u
xc0c top bottom0 cap_cmim w=7u l=7u
xc0d top bottom0 cap_cmim w=7u l=7u
xc1a top bottom1 cap_cmim w=7u l=7u
xc1b top bottom1 cap_cmim w=7u l=7u
xc2 top bottom2 cap_cmim w=7u l=7u
xc3 top bottom3 cap_cmim w=7u l=7u

* SAMPLE SWITCHES
* per unit N 2/0.5 and P 2/0.3, sample_unit in switch_ron.csv, 8.5 kOhm spread per unit
* over 0.3 to 0.9 V at ss_cold, so about 1.1 kOhm for the whole array
xns0 vin sample bottom0 vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xps0 vin sampleb bottom0 vdd sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xns1 vin sample bottom1 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xps1 vin sampleb bottom1 vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xns2 vin sample bottom2 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps2 vin sampleb bottom2 vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xns3 vin sample bottom3 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps3 vin sampleb bottom3 vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GROUP SWITCHES TO EVEN
* tg_c in switch_ron.csv, 3.3 kOhm at 0.6 V and 3.5 kOhm worst at ss_cold
xne0 even ge0 bottom0 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpe0 even geb0 bottom0 vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xne1 even ge1 bottom1 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpe1 even geb1 bottom1 vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xne2 even ge2 bottom2 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpe2 even geb2 bottom2 vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xne3 even ge3 bottom3 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpe3 even geb3 bottom3 vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* GROUP SWITCHES TO ODD
* same gates as to even
xno0 odd go0 bottom0 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpo0 odd gob0 bottom0 vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xno1 odd go1 bottom1 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpo1 odd gob1 bottom1 vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xno2 odd go2 bottom2 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpo2 odd gob2 bottom2 vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xno3 odd go3 bottom3 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpo3 odd gob3 bottom3 vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* TOP-PLATE RESET
* A held plate near 1.02 V at ff_hot_low leaves the top-side PMOS with 0.06 V of
* reverse gate drive, so it is narrow and long. Its gate overlap also tunnels into
* the lower held plate in proportion to its width. With the NMOS, which is there
* for the linearity of the plate's lag in track, the top side leaks about 5.7 pA
* from the upper plate and 2.1 pA into the lower one at ff_hot_low, and gives
* about 490 kOhm at 0.75 V at ss_cold.
xnr1 top reset middle vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpr1 top resetb middle vdd sg13_lv_pmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* tap-side gate, about 6 kOhm at 0.75 V at ss_cold
xnr2 middle reset vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr2 middle resetb vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* middle hold while open, minimum gates
xnh middle resetb vcm vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xph middle reset vcm vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
