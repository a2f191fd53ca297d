* next-stage input load
* The detector that follows seitia has a PMOS input, which conducts over the whole output
* common-mode range (0.43 V to 0.70 V across the corners).
.subckt seitia_next_stage in vdd vss
XM1 drain in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XR1 drain vss vss rppd w=1u l=3.6u
.ends seitia_next_stage
