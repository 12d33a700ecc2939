.subckt core4x4 wbl3 wbl2 wbl1 wbl0 wblb3 wblb2 wblb1 wblb0 wwl3 wwl2 wwl1 wwl0 rbl3 rbl2 rbl1 rbl0 rwl3 rwl2 rwl1 rwl0 vdd vssm vss

* CELLS
xr0c0 wbl0 wblb0 wwl0 rbl0 rwl0 vdd vssm vss bitcell
xr0c1 wbl1 wblb1 wwl0 rbl1 rwl0 vdd vssm vss bitcell
xr0c2 wbl2 wblb2 wwl0 rbl2 rwl0 vdd vssm vss bitcell
xr0c3 wbl3 wblb3 wwl0 rbl3 rwl0 vdd vssm vss bitcell
xr1c0 wbl0 wblb0 wwl1 rbl0 rwl1 vdd vssm vss bitcell
xr1c1 wbl1 wblb1 wwl1 rbl1 rwl1 vdd vssm vss bitcell
xr1c2 wbl2 wblb2 wwl1 rbl2 rwl1 vdd vssm vss bitcell
xr1c3 wbl3 wblb3 wwl1 rbl3 rwl1 vdd vssm vss bitcell
xr2c0 wbl0 wblb0 wwl2 rbl0 rwl2 vdd vssm vss bitcell
xr2c1 wbl1 wblb1 wwl2 rbl1 rwl2 vdd vssm vss bitcell
xr2c2 wbl2 wblb2 wwl2 rbl2 rwl2 vdd vssm vss bitcell
xr2c3 wbl3 wblb3 wwl2 rbl3 rwl2 vdd vssm vss bitcell
xr3c0 wbl0 wblb0 wwl3 rbl0 rwl3 vdd vssm vss bitcell
xr3c1 wbl1 wblb1 wwl3 rbl1 rwl3 vdd vssm vss bitcell
xr3c2 wbl2 wblb2 wwl3 rbl2 rwl3 vdd vssm vss bitcell
xr3c3 wbl3 wblb3 wwl3 rbl3 rwl3 vdd vssm vss bitcell
.ends core4x4
