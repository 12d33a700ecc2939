.subckt scrivet clk wen ren waddr3 waddr2 waddr1 waddr0 raddr3 raddr2 raddr1 raddr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 assist trim_clk rst_n trim_req trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_busy trim_fail vref_ladder vref_vssm vdd vdd_ctrl vdd_wl vdd_wd vdd_rs vdd_cell vdd_trim vss

* CONTROL
xctrl clk wen ren waddr3 waddr2 waddr1 waddr0 raddr3 raddr2 raddr1 raddr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 assist railbc own rrbl
+ wa3 wa2 wa1 wa0 ra3 ra2 ra1 ra0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 wwl_en rwl_en wd_en wpch rpch strobe winc vssm vdd_ctrl vss ctrl

* WORD LINES
xwdec wap3 wap2 wap1 wap0 wwl_enp wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 vdd_wl vss wl_driver
xrdec rap3 rap2 rap1 rap0 rwl_enp rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd_wl vss wl_driver

* ARRAY
xarray wbl15 wbl14 wbl13 wbl12 wbl11 wbl10 wbl9 wbl8 wbl7 wbl6 wbl5 wbl4 wbl3 wbl2 wbl1 wbl0 wblb15 wblb14 wblb13 wblb12 wblb11 wblb10 wblb9 wblb8 wblb7 wblb6 wblb5 wblb4 wblb3 wblb2 wblb1 wblb0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 rrbl vdd_cell vssm vss array

* COLUMNS
xwd0 dp0 wd_en0 wpch0 wbl0 wblb0 vdd_wd vss write_driver
xwd1 dp1 wd_en1 wpch1 wbl1 wblb1 vdd_wd vss write_driver
xwd2 dp2 wd_en2 wpch2 wbl2 wblb2 vdd_wd vss write_driver
xwd3 dp3 wd_en3 wpch3 wbl3 wblb3 vdd_wd vss write_driver
xwd4 dp4 wd_en4 wpch4 wbl4 wblb4 vdd_wd vss write_driver
xwd5 dp5 wd_en5 wpch5 wbl5 wblb5 vdd_wd vss write_driver
xwd6 dp6 wd_en6 wpch6 wbl6 wblb6 vdd_wd vss write_driver
xwd7 dp7 wd_en7 wpch7 wbl7 wblb7 vdd_wd vss write_driver
xwd8 dp8 wd_en8 wpch8 wbl8 wblb8 vdd_wd vss write_driver
xwd9 dp9 wd_en9 wpch9 wbl9 wblb9 vdd_wd vss write_driver
xwd10 dp10 wd_en10 wpch10 wbl10 wblb10 vdd_wd vss write_driver
xwd11 dp11 wd_en11 wpch11 wbl11 wblb11 vdd_wd vss write_driver
xwd12 dp12 wd_en12 wpch12 wbl12 wblb12 vdd_wd vss write_driver
xwd13 dp13 wd_en13 wpch13 wbl13 wblb13 vdd_wd vss write_driver
xwd14 dp14 wd_en14 wpch14 wbl14 wblb14 vdd_wd vss write_driver
xwd15 dp15 wd_en15 wpch15 wbl15 wblb15 vdd_wd vss write_driver
xrs0 rbl0 rpch0 strobe0 dout0 vdd_rs vss read_sense
xrs1 rbl1 rpch1 strobe1 dout1 vdd_rs vss read_sense
xrs2 rbl2 rpch2 strobe2 dout2 vdd_rs vss read_sense
xrs3 rbl3 rpch3 strobe3 dout3 vdd_rs vss read_sense
xrs4 rbl4 rpch4 strobe4 dout4 vdd_rs vss read_sense
xrs5 rbl5 rpch5 strobe5 dout5 vdd_rs vss read_sense
xrs6 rbl6 rpch6 strobe6 dout6 vdd_rs vss read_sense
xrs7 rbl7 rpch7 strobe7 dout7 vdd_rs vss read_sense
xrs8 rbl8 rpch8 strobe8 dout8 vdd_rs vss read_sense
xrs9 rbl9 rpch9 strobe9 dout9 vdd_rs vss read_sense
xrs10 rbl10 rpch10 strobe10 dout10 vdd_rs vss read_sense
xrs11 rbl11 rpch11 strobe11 dout11 vdd_rs vss read_sense
xrs12 rbl12 rpch12 strobe12 dout12 vdd_rs vss read_sense
xrs13 rbl13 rpch13 strobe13 dout13 vdd_rs vss read_sense
xrs14 rbl14 rpch14 strobe14 dout14 vdd_rs vss read_sense
xrs15 rbl15 rpch15 strobe15 dout15 vdd_rs vss read_sense

* VSSM ASSIST
* The comparator senses the array rail behind the switch, so the switch drop is trimmed out.
xvssm vref_ladder trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 win search vreg vssm railb vdd vss vssm_gen
xcmp vssm vref_vssm trim_clk cmp vdd vss comparator
xtrim clk trim_clk rst_n trim_req cmp trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_busy trim_fail own search vdd_trim vss trim

* COLUMN CONTROL WIRES
* ctrl sits beside column 0. Each line runs past the 16 columns, 2.7 ohm and 0.57 fF a column pitch.
rwd_en0 wd_en wd_en0 2.7 $ wire
cwd_en0 wd_en0 vss 0.57f $ wire
rwd_en1 wd_en0 wd_en1 2.7 $ wire
cwd_en1 wd_en1 vss 0.57f $ wire
rwd_en2 wd_en1 wd_en2 2.7 $ wire
cwd_en2 wd_en2 vss 0.57f $ wire
rwd_en3 wd_en2 wd_en3 2.7 $ wire
cwd_en3 wd_en3 vss 0.57f $ wire
rwd_en4 wd_en3 wd_en4 2.7 $ wire
cwd_en4 wd_en4 vss 0.57f $ wire
rwd_en5 wd_en4 wd_en5 2.7 $ wire
cwd_en5 wd_en5 vss 0.57f $ wire
rwd_en6 wd_en5 wd_en6 2.7 $ wire
cwd_en6 wd_en6 vss 0.57f $ wire
rwd_en7 wd_en6 wd_en7 2.7 $ wire
cwd_en7 wd_en7 vss 0.57f $ wire
rwd_en8 wd_en7 wd_en8 2.7 $ wire
cwd_en8 wd_en8 vss 0.57f $ wire
rwd_en9 wd_en8 wd_en9 2.7 $ wire
cwd_en9 wd_en9 vss 0.57f $ wire
rwd_en10 wd_en9 wd_en10 2.7 $ wire
cwd_en10 wd_en10 vss 0.57f $ wire
rwd_en11 wd_en10 wd_en11 2.7 $ wire
cwd_en11 wd_en11 vss 0.57f $ wire
rwd_en12 wd_en11 wd_en12 2.7 $ wire
cwd_en12 wd_en12 vss 0.57f $ wire
rwd_en13 wd_en12 wd_en13 2.7 $ wire
cwd_en13 wd_en13 vss 0.57f $ wire
rwd_en14 wd_en13 wd_en14 2.7 $ wire
cwd_en14 wd_en14 vss 0.57f $ wire
rwd_en15 wd_en14 wd_en15 2.7 $ wire
cwd_en15 wd_en15 vss 0.57f $ wire
rwpch0 wpch wpch0 2.7 $ wire
cwpch0 wpch0 vss 0.57f $ wire
rwpch1 wpch0 wpch1 2.7 $ wire
cwpch1 wpch1 vss 0.57f $ wire
rwpch2 wpch1 wpch2 2.7 $ wire
cwpch2 wpch2 vss 0.57f $ wire
rwpch3 wpch2 wpch3 2.7 $ wire
cwpch3 wpch3 vss 0.57f $ wire
rwpch4 wpch3 wpch4 2.7 $ wire
cwpch4 wpch4 vss 0.57f $ wire
rwpch5 wpch4 wpch5 2.7 $ wire
cwpch5 wpch5 vss 0.57f $ wire
rwpch6 wpch5 wpch6 2.7 $ wire
cwpch6 wpch6 vss 0.57f $ wire
rwpch7 wpch6 wpch7 2.7 $ wire
cwpch7 wpch7 vss 0.57f $ wire
rwpch8 wpch7 wpch8 2.7 $ wire
cwpch8 wpch8 vss 0.57f $ wire
rwpch9 wpch8 wpch9 2.7 $ wire
cwpch9 wpch9 vss 0.57f $ wire
rwpch10 wpch9 wpch10 2.7 $ wire
cwpch10 wpch10 vss 0.57f $ wire
rwpch11 wpch10 wpch11 2.7 $ wire
cwpch11 wpch11 vss 0.57f $ wire
rwpch12 wpch11 wpch12 2.7 $ wire
cwpch12 wpch12 vss 0.57f $ wire
rwpch13 wpch12 wpch13 2.7 $ wire
cwpch13 wpch13 vss 0.57f $ wire
rwpch14 wpch13 wpch14 2.7 $ wire
cwpch14 wpch14 vss 0.57f $ wire
rwpch15 wpch14 wpch15 2.7 $ wire
cwpch15 wpch15 vss 0.57f $ wire
rrpch0 rpch rpch0 2.7 $ wire
crpch0 rpch0 vss 0.57f $ wire
rrpch1 rpch0 rpch1 2.7 $ wire
crpch1 rpch1 vss 0.57f $ wire
rrpch2 rpch1 rpch2 2.7 $ wire
crpch2 rpch2 vss 0.57f $ wire
rrpch3 rpch2 rpch3 2.7 $ wire
crpch3 rpch3 vss 0.57f $ wire
rrpch4 rpch3 rpch4 2.7 $ wire
crpch4 rpch4 vss 0.57f $ wire
rrpch5 rpch4 rpch5 2.7 $ wire
crpch5 rpch5 vss 0.57f $ wire
rrpch6 rpch5 rpch6 2.7 $ wire
crpch6 rpch6 vss 0.57f $ wire
rrpch7 rpch6 rpch7 2.7 $ wire
crpch7 rpch7 vss 0.57f $ wire
rrpch8 rpch7 rpch8 2.7 $ wire
crpch8 rpch8 vss 0.57f $ wire
rrpch9 rpch8 rpch9 2.7 $ wire
crpch9 rpch9 vss 0.57f $ wire
rrpch10 rpch9 rpch10 2.7 $ wire
crpch10 rpch10 vss 0.57f $ wire
rrpch11 rpch10 rpch11 2.7 $ wire
crpch11 rpch11 vss 0.57f $ wire
rrpch12 rpch11 rpch12 2.7 $ wire
crpch12 rpch12 vss 0.57f $ wire
rrpch13 rpch12 rpch13 2.7 $ wire
crpch13 rpch13 vss 0.57f $ wire
rrpch14 rpch13 rpch14 2.7 $ wire
crpch14 rpch14 vss 0.57f $ wire
rrpch15 rpch14 rpch15 2.7 $ wire
crpch15 rpch15 vss 0.57f $ wire
rstrobe0 strobe strobe0 2.7 $ wire
cstrobe0 strobe0 vss 0.57f $ wire
rstrobe1 strobe0 strobe1 2.7 $ wire
cstrobe1 strobe1 vss 0.57f $ wire
rstrobe2 strobe1 strobe2 2.7 $ wire
cstrobe2 strobe2 vss 0.57f $ wire
rstrobe3 strobe2 strobe3 2.7 $ wire
cstrobe3 strobe3 vss 0.57f $ wire
rstrobe4 strobe3 strobe4 2.7 $ wire
cstrobe4 strobe4 vss 0.57f $ wire
rstrobe5 strobe4 strobe5 2.7 $ wire
cstrobe5 strobe5 vss 0.57f $ wire
rstrobe6 strobe5 strobe6 2.7 $ wire
cstrobe6 strobe6 vss 0.57f $ wire
rstrobe7 strobe6 strobe7 2.7 $ wire
cstrobe7 strobe7 vss 0.57f $ wire
rstrobe8 strobe7 strobe8 2.7 $ wire
cstrobe8 strobe8 vss 0.57f $ wire
rstrobe9 strobe8 strobe9 2.7 $ wire
cstrobe9 strobe9 vss 0.57f $ wire
rstrobe10 strobe9 strobe10 2.7 $ wire
cstrobe10 strobe10 vss 0.57f $ wire
rstrobe11 strobe10 strobe11 2.7 $ wire
cstrobe11 strobe11 vss 0.57f $ wire
rstrobe12 strobe11 strobe12 2.7 $ wire
cstrobe12 strobe12 vss 0.57f $ wire
rstrobe13 strobe12 strobe13 2.7 $ wire
cstrobe13 strobe13 vss 0.57f $ wire
rstrobe14 strobe13 strobe14 2.7 $ wire
cstrobe14 strobe14 vss 0.57f $ wire
rstrobe15 strobe14 strobe15 2.7 $ wire
cstrobe15 strobe15 vss 0.57f $ wire

* DATA LINES
* Latch k to column k, 2.84 um a column from ctrl, as a pi section
rd0 d0 dp0 2.7 $ wire, 2.8 um
cdn0 d0 vss 0.14f $ wire
cdf0 dp0 vss 0.14f $ wire
rd1 d1 dp1 5.4 $ wire, 5.7 um
cdn1 d1 vss 0.28f $ wire
cdf1 dp1 vss 0.28f $ wire
rd2 d2 dp2 8.1 $ wire, 8.5 um
cdn2 d2 vss 0.43f $ wire
cdf2 dp2 vss 0.43f $ wire
rd3 d3 dp3 10.8 $ wire, 11.4 um
cdn3 d3 vss 0.57f $ wire
cdf3 dp3 vss 0.57f $ wire
rd4 d4 dp4 13.5 $ wire, 14.2 um
cdn4 d4 vss 0.71f $ wire
cdf4 dp4 vss 0.71f $ wire
rd5 d5 dp5 16.2 $ wire, 17.0 um
cdn5 d5 vss 0.85f $ wire
cdf5 dp5 vss 0.85f $ wire
rd6 d6 dp6 18.9 $ wire, 19.9 um
cdn6 d6 vss 0.99f $ wire
cdf6 dp6 vss 0.99f $ wire
rd7 d7 dp7 21.6 $ wire, 22.7 um
cdn7 d7 vss 1.14f $ wire
cdf7 dp7 vss 1.14f $ wire
rd8 d8 dp8 24.3 $ wire, 25.6 um
cdn8 d8 vss 1.28f $ wire
cdf8 dp8 vss 1.28f $ wire
rd9 d9 dp9 27 $ wire, 28.4 um
cdn9 d9 vss 1.42f $ wire
cdf9 dp9 vss 1.42f $ wire
rd10 d10 dp10 29.7 $ wire, 31.2 um
cdn10 d10 vss 1.56f $ wire
cdf10 dp10 vss 1.56f $ wire
rd11 d11 dp11 32.4 $ wire, 34.1 um
cdn11 d11 vss 1.70f $ wire
cdf11 dp11 vss 1.70f $ wire
rd12 d12 dp12 35.1 $ wire, 36.9 um
cdn12 d12 vss 1.85f $ wire
cdf12 dp12 vss 1.85f $ wire
rd13 d13 dp13 37.8 $ wire, 39.8 um
cdn13 d13 vss 1.99f $ wire
cdf13 dp13 vss 1.99f $ wire
rd14 d14 dp14 40.5 $ wire, 42.6 um
cdn14 d14 vss 2.13f $ wire
cdf14 dp14 vss 2.13f $ wire
rd15 d15 dp15 43.2 $ wire, 45.4 um
cdn15 d15 vss 2.27f $ wire
cdf15 dp15 vss 2.27f $ wire

* ADDRESS AND ENABLE LINES
* 20 um from the latches to the predecoders, 66 um along the row drivers for the enables,
* 40 um to the array switch. Each a pi section.
rwa0 wa0 wap0 20 $ wire, 20 um
cwa0n wa0 vss 2.0f $ wire
cwa0f wap0 vss 2.0f $ wire
rwa1 wa1 wap1 20 $ wire, 20 um
cwa1n wa1 vss 2.0f $ wire
cwa1f wap1 vss 2.0f $ wire
rwa2 wa2 wap2 20 $ wire, 20 um
cwa2n wa2 vss 2.0f $ wire
cwa2f wap2 vss 2.0f $ wire
rwa3 wa3 wap3 20 $ wire, 20 um
cwa3n wa3 vss 2.0f $ wire
cwa3f wap3 vss 2.0f $ wire
rra0 ra0 rap0 20 $ wire, 20 um
cra0n ra0 vss 2.0f $ wire
cra0f rap0 vss 2.0f $ wire
rra1 ra1 rap1 20 $ wire, 20 um
cra1n ra1 vss 2.0f $ wire
cra1f rap1 vss 2.0f $ wire
rra2 ra2 rap2 20 $ wire, 20 um
cra2n ra2 vss 2.0f $ wire
cra2f rap2 vss 2.0f $ wire
rra3 ra3 rap3 20 $ wire, 20 um
cra3n ra3 vss 2.0f $ wire
cra3f rap3 vss 2.0f $ wire
rwwl_en wwl_en wwl_enp 63 $ wire, 66 um
cwwl_enn wwl_en vss 6.6f $ wire
cwwl_enf wwl_enp vss 6.6f $ wire
rrwl_en rwl_en rwl_enp 63 $ wire, 66 um
crwl_enn rwl_en vss 6.6f $ wire
crwl_enf rwl_enp vss 6.6f $ wire
rwinc winc win 40 $ wire, 40 um
cwincn winc vss 4.0f $ wire
cwincf win vss 4.0f $ wire
rrailb railb railbc 40 $ wire, 40 um
crailbn railb vss 4.0f $ wire
crailbf railbc vss 4.0f $ wire
.ends
