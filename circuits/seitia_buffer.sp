* seitia output buffer
.subckt seitia_buffer d3m d3r outp outn gbp gbn vbn vdd vss

* Couple the chain outputs
* The replica chain drives outp and the main chain drives outn, so outp - outn rises with the
* photocurrent.
XCp d3r gp cap_cmim w=26u l=26u $ 1 pF against about 35 fF of gate, 0.3 dB of divider loss
XCn d3m gn cap_cmim w=26u l=26u $ matches XCp

* Bias the gates
XRp gbp gp vss rhigh w=0.5u l=190u $ 560 kOhm, high-pass corner 150 to 430 kHz over the corners
XRn gbn gn vss rhigh w=0.5u l=190u $ matches XRp

* Buffer the outputs
* The drains take the outer diffusions, so the outputs carry the smaller junctions.
XMp vdd gp outp vss sg13_lv_nmos w=40u l=0.2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u $ wide and short, VGS near 0.55 V leaves the tail 0.43 V at ss_cold
XMn vdd gn outn vss sg13_lv_nmos w=40u l=0.2u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u $ matches XMp

* Sink the follower currents
XMtp outp tail vss vss sg13_lv_nmos w=16u l=0.25u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 0.5 mA, sixteen times XMr
XMtn outn tail vss vss sg13_lv_nmos w=16u l=0.25u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ matches XMtp

* Turn vbn round to the tail density
* A tail mirrored straight from vbn at L = 0.5u would need about 200 um of width and would load
* the outputs, so the reference passes through a PMOS pair into a short, dense diode.
XMb ptail vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ copy of the bias diode, 26 uA
XMp1 ptail ptail vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ VSG near 0.5 V
XMp2 tail ptail vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matches XMp1
XMr tail tail vss vss sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reference diode for the tails

* Hold the tail gates
* The signal is single-ended (only the main chain sees light), so without this cap the shared
* tail gate follows outn through the tails' Cgd and costs 0.3 dB at 10 GHz.
XCt tail vss cap_cmim w=20u l=20u $ 0.6 pF

* Load the inner nets
XC1 gp vss cparasitic c=2f $ short net
XC2 gn vss cparasitic c=2f $ short net
XC3 outp vss cparasitic c=2f $ short net
XC4 outn vss cparasitic c=2f $ short net
XC5 tail vss cparasitic c=2f $ short net
XC6 ptail vss cparasitic c=2f $ short net
.ends seitia_buffer
