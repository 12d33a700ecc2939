.subckt array_rail rail vl7 vr7 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 gnd row=15.4f

* VERTICAL STRAPS
* Each vertical strap runs from the switch at row 0 to row 15, 0.32 ohm and 0.83 fF of metal2
* wire a row pitch. Each of rows 0 to 14 hangs row at each end, half its load. The load is the
* row's strap alone where the bench draws its cells elsewhere, and the strap with its cells
* otherwise.
rsl1 rail vl1 0.32 $ wire
csl1 vl1 gnd 0.83f $ wire
rsl2 vl1 vl2 0.32 $ wire
csl2 vl2 gnd 0.83f $ wire
rsl3 vl2 vl3 0.32 $ wire
csl3 vl3 gnd 0.83f $ wire
rsl4 vl3 vl4 0.32 $ wire
csl4 vl4 gnd 0.83f $ wire
rsl5 vl4 vl5 0.32 $ wire
csl5 vl5 gnd 0.83f $ wire
rsl6 vl5 vl6 0.32 $ wire
csl6 vl6 gnd 0.83f $ wire
rsl7 vl6 vl7 0.32 $ wire
csl7 vl7 gnd 0.83f $ wire
rsl8 vl7 vl8 0.32 $ wire
csl8 vl8 gnd 0.83f $ wire
rsl9 vl8 vl9 0.32 $ wire
csl9 vl9 gnd 0.83f $ wire
rsl10 vl9 vl10 0.32 $ wire
csl10 vl10 gnd 0.83f $ wire
rsl11 vl10 vl11 0.32 $ wire
csl11 vl11 gnd 0.83f $ wire
rsl12 vl11 vl12 0.32 $ wire
csl12 vl12 gnd 0.83f $ wire
rsl13 vl12 vl13 0.32 $ wire
csl13 vl13 gnd 0.83f $ wire
rsl14 vl13 vl14 0.32 $ wire
csl14 vl14 gnd 0.83f $ wire
rsl15 vl14 vl15 0.32 $ wire
csl15 vl15 gnd 0.83f $ wire
crowl0 rail gnd {row}
crowl1 vl1 gnd {row}
crowl2 vl2 gnd {row}
crowl3 vl3 gnd {row}
crowl4 vl4 gnd {row}
crowl5 vl5 gnd {row}
crowl6 vl6 gnd {row}
crowl7 vl7 gnd {row}
crowl8 vl8 gnd {row}
crowl9 vl9 gnd {row}
crowl10 vl10 gnd {row}
crowl11 vl11 gnd {row}
crowl12 vl12 gnd {row}
crowl13 vl13 gnd {row}
crowl14 vl14 gnd {row}
rsr1 rail vr1 0.32 $ wire
csr1 vr1 gnd 0.83f $ wire
rsr2 vr1 vr2 0.32 $ wire
csr2 vr2 gnd 0.83f $ wire
rsr3 vr2 vr3 0.32 $ wire
csr3 vr3 gnd 0.83f $ wire
rsr4 vr3 vr4 0.32 $ wire
csr4 vr4 gnd 0.83f $ wire
rsr5 vr4 vr5 0.32 $ wire
csr5 vr5 gnd 0.83f $ wire
rsr6 vr5 vr6 0.32 $ wire
csr6 vr6 gnd 0.83f $ wire
rsr7 vr6 vr7 0.32 $ wire
csr7 vr7 gnd 0.83f $ wire
rsr8 vr7 vr8 0.32 $ wire
csr8 vr8 gnd 0.83f $ wire
rsr9 vr8 vr9 0.32 $ wire
csr9 vr9 gnd 0.83f $ wire
rsr10 vr9 vr10 0.32 $ wire
csr10 vr10 gnd 0.83f $ wire
rsr11 vr10 vr11 0.32 $ wire
csr11 vr11 gnd 0.83f $ wire
rsr12 vr11 vr12 0.32 $ wire
csr12 vr12 gnd 0.83f $ wire
rsr13 vr12 vr13 0.32 $ wire
csr13 vr13 gnd 0.83f $ wire
rsr14 vr13 vr14 0.32 $ wire
csr14 vr14 gnd 0.83f $ wire
rsr15 vr14 vr15 0.32 $ wire
csr15 vr15 gnd 0.83f $ wire
crowr0 rail gnd {row}
crowr1 vr1 gnd {row}
crowr2 vr2 gnd {row}
crowr3 vr3 gnd {row}
crowr4 vr4 gnd {row}
crowr5 vr5 gnd {row}
crowr6 vr6 gnd {row}
crowr7 vr7 gnd {row}
crowr8 vr8 gnd {row}
crowr9 vr9 gnd {row}
crowr10 vr10 gnd {row}
crowr11 vr11 gnd {row}
crowr12 vr12 gnd {row}
crowr13 vr13 gnd {row}
crowr14 vr14 gnd {row}

* ROW 15 STRAP
* 16 segments of metal1 wire, 0.59 ohm and 1.2 fF a cell pitch as drawn, joined to both vertical straps
rw0 vl15 s0 0.3 $ wire
rw1 s0 s1 0.59 $ wire
rw2 s1 s2 0.59 $ wire
rw3 s2 s3 0.59 $ wire
rw4 s3 s4 0.59 $ wire
rw5 s4 s5 0.59 $ wire
rw6 s5 s6 0.59 $ wire
rw7 s6 s7 0.59 $ wire
rw8 s7 s8 0.59 $ wire
rw9 s8 s9 0.59 $ wire
rw10 s9 s10 0.59 $ wire
rw11 s10 s11 0.59 $ wire
rw12 s11 s12 0.59 $ wire
rw13 s12 s13 0.59 $ wire
rw14 s13 s14 0.59 $ wire
rw15 s14 s15 0.59 $ wire
rw16 s15 vr15 0.3 $ wire
cw0 s0 gnd 1.2f $ wire
cw1 s1 gnd 1.2f $ wire
cw2 s2 gnd 1.2f $ wire
cw3 s3 gnd 1.2f $ wire
cw4 s4 gnd 1.2f $ wire
cw5 s5 gnd 1.2f $ wire
cw6 s6 gnd 1.2f $ wire
cw7 s7 gnd 1.2f $ wire
cw8 s8 gnd 1.2f $ wire
cw9 s9 gnd 1.2f $ wire
cw10 s10 gnd 1.2f $ wire
cw11 s11 gnd 1.2f $ wire
cw12 s12 gnd 1.2f $ wire
cw13 s13 gnd 1.2f $ wire
cw14 s14 gnd 1.2f $ wire
cw15 s15 gnd 1.2f $ wire

.ends array_rail
