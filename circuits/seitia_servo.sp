* seitia stage servo
.subckt seitia_servo d1m d1r d2m d2r vb1 vb2 vref vbn vdd vss

* Copy vbn into both tails
XMt1 t1 vbn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about a fortieth of the vbn diode
XMt2 t2 vbn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XMt1

* Average each drain pair
* Each average is taken four fifths of the way down to vss, and so is vref, so the OTA's tail
* stays low enough for its output to reach the 0.35 V that the bleed gates need at ss_cold.
XRa1 d1m s1 vss rhigh w=0.5u l=67.5u $ 200 kOhm, light on a few hundred ohms
XRb1 d1r s1 vss rhigh w=0.5u l=67.5u $ matches XRa1
XRc1 s1 vss vss rhigh w=0.5u l=135u $ 400 kOhm, with the pair above it 0.8 of the drains
XCs1 s1 vss cap_cmim w=26u l=26u $ 1 pF, 2 MHz with the divider
XRa2 d2m s2 vss rhigh w=0.5u l=67.5u $ matches XRa1
XRb2 d2r s2 vss rhigh w=0.5u l=67.5u $ matches XRa1
XRc2 s2 vss vss rhigh w=0.5u l=135u $ matches XRc1
XCs2 s2 vss cap_cmim w=26u l=26u $ matches XCs1
XRv1 vref sr vss rhigh w=0.5u l=67.5u $ matches XRa1
XRv2 vref sr vss rhigh w=0.5u l=67.5u $ matches XRa1
XRv3 sr vss vss rhigh w=0.5u l=135u $ matches XRc1, draws 1.2 uA from vref
XCv sr vss cap_cmim w=26u l=26u $ matches XCs1

* Compare each average with the divided vref
* A drain below vref pulls its bleed gate down, so the bleed adds current until the drain,
* which is the next stage's gate, sits at the reference density again.
XMa1 a1 s1 t1 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion, long for a small drain-voltage offset
XMb1 vb1 sr t1 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMa1
XMc1 a1 a1 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
XMd1 vb1 a1 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMc1
XMa2 a2 s2 t2 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMa1
XMb2 vb2 sr t2 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMa1
XMc2 a2 a2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMc1
XMd2 vb2 a2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMc1

* Hold the bleed gates to vdd
* Each cap sets its loop's dominant pole and keeps the bleed's gate-source voltage still under
* supply ripple.
XCb1 vb1 vdd cap_cmim w=36u l=36u $ 1.9 pF
XCb2 vb2 vdd cap_cmim w=36u l=36u $ matches XCb1

* Load the inner nets
XC1 t1 vss cparasitic c=2f
XC2 t2 vss cparasitic c=2f
XC3 a1 vss cparasitic c=2f
XC4 a2 vss cparasitic c=2f
.ends seitia_servo
