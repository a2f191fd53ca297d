# Transimpedance at slow transistors, fast passives and 105 C

## What failed

At slow transistors, 1.08 V and 105 C with fast passives (ss_hot_bcs), the differential
transimpedance was 53.96 dBOhm against the 55 dBOhm row, on the extracted core
(`signoff sim signoff/seitia.toml ac --corner ss_hot_bcs` on the circuits of commit b0a2a42). Every
other row held there. No locked corner or crossing paired slow transistors with fast passives at
105 C, so no testbench had run it. It is now a corner of signoff/seitia.toml.
