* supplies, clock leaves, taps and fourteen clocked neighbours shared by the slice benches
* typed out by benches/slice_fixture.py; edit that script, not this file

vsupply vdd 0 {vdd}
vground vss 0 0

* clock pin, then a copy of the clock block's root, trunks and leaves
vclock clocksource 0 pulse(0 {vdd} {tfirst} 100p 100p {period/2-100p} {period})
rclock clocksource gated 50
xroot0p root gated vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xroot0n root gated vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xroot1p root gated vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xroot1n root gated vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xrootinv0p root_inverted root vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrootinv0n root_inverted root vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xrootinv1p root_inverted root vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrootinv1n root_inverted root vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xtrunk0p trunk_clk root_inverted vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtrunk0n trunk_clk root_inverted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xtrunk1p trunk_clk root_inverted vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtrunk1n trunk_clk root_inverted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xtrunk2p trunk_clk root_inverted vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtrunk2n trunk_clk root_inverted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xtrunk3p trunk_clk root_inverted vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtrunk3n trunk_clk root_inverted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xtrunk4p trunk_clk root_inverted vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtrunk4n trunk_clk root_inverted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xtrunk5p trunk_clk root_inverted vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtrunk5n trunk_clk root_inverted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpassn root vdd root_passed vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpassp root_passed vss root vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtrunkb0p trunk_clkb root_passed vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtrunkb0n trunk_clkb root_passed vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xtrunkb1p trunk_clkb root_passed vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtrunkb1n trunk_clkb root_passed vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xtrunkb2p trunk_clkb root_passed vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtrunkb2n trunk_clkb root_passed vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xtrunkb3p trunk_clkb root_passed vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtrunkb3n trunk_clkb root_passed vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xtie0p trunk_clkb trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtie0n trunk_clkb trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xtie1p trunk_clk trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtie1n trunk_clk trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
ctrunk_clk trunk_clk vss 45f
ctrunk_clkb trunk_clkb vss 45f
xleaf_dut_0p clk_dut trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_dut_0n clk_dut trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_dut_1p clk_dut trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_dut_1n clk_dut trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_dutp clkb_dut trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_dutn clkb_dut trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_dut clk_dut vss 3f
cclkb_dut clkb_dut vss 3f
xleaf_n1_0p clk_n1 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n1_0n clk_n1 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n1_1p clk_n1 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n1_1n clk_n1 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n1p clkb_n1 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n1n clkb_n1 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n1 clk_n1 vss 3f
cclkb_n1 clkb_n1 vss 3f
xleaf_n2_0p clk_n2 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n2_0n clk_n2 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n2_1p clk_n2 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n2_1n clk_n2 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n2p clkb_n2 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n2n clkb_n2 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n2 clk_n2 vss 3f
cclkb_n2 clkb_n2 vss 3f
xleaf_n3_0p clk_n3 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n3_0n clk_n3 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n3_1p clk_n3 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n3_1n clk_n3 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n3p clkb_n3 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n3n clkb_n3 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n3 clk_n3 vss 3f
cclkb_n3 clkb_n3 vss 3f
xleaf_n4_0p clk_n4 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n4_0n clk_n4 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n4_1p clk_n4 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n4_1n clk_n4 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n4p clkb_n4 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n4n clkb_n4 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n4 clk_n4 vss 3f
cclkb_n4 clkb_n4 vss 3f
xleaf_n5_0p clk_n5 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n5_0n clk_n5 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n5_1p clk_n5 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n5_1n clk_n5 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n5p clkb_n5 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n5n clkb_n5 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n5 clk_n5 vss 3f
cclkb_n5 clkb_n5 vss 3f
xleaf_n6_0p clk_n6 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n6_0n clk_n6 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n6_1p clk_n6 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n6_1n clk_n6 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n6p clkb_n6 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n6n clkb_n6 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n6 clk_n6 vss 3f
cclkb_n6 clkb_n6 vss 3f
xleaf_n7_0p clk_n7 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n7_0n clk_n7 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n7_1p clk_n7 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n7_1n clk_n7 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n7p clkb_n7 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n7n clkb_n7 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n7 clk_n7 vss 3f
cclkb_n7 clkb_n7 vss 3f
xleaf_n8_0p clk_n8 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n8_0n clk_n8 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n8_1p clk_n8 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n8_1n clk_n8 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n8p clkb_n8 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n8n clkb_n8 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n8 clk_n8 vss 3f
cclkb_n8 clkb_n8 vss 3f
xleaf_n9_0p clk_n9 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n9_0n clk_n9 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n9_1p clk_n9 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n9_1n clk_n9 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n9p clkb_n9 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n9n clkb_n9 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n9 clk_n9 vss 3f
cclkb_n9 clkb_n9 vss 3f
xleaf_n10_0p clk_n10 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n10_0n clk_n10 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n10_1p clk_n10 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n10_1n clk_n10 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n10p clkb_n10 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n10n clkb_n10 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n10 clk_n10 vss 3f
cclkb_n10 clkb_n10 vss 3f
xleaf_n11_0p clk_n11 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n11_0n clk_n11 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n11_1p clk_n11 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n11_1n clk_n11 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n11p clkb_n11 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n11n clkb_n11 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n11 clk_n11 vss 3f
cclkb_n11 clkb_n11 vss 3f
xleaf_n12_0p clk_n12 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n12_0n clk_n12 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n12_1p clk_n12 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n12_1n clk_n12 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n12p clkb_n12 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n12n clkb_n12 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n12 clk_n12 vss 3f
cclkb_n12 clkb_n12 vss 3f
xleaf_n13_0p clk_n13 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n13_0n clk_n13 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n13_1p clk_n13 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n13_1n clk_n13 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n13p clkb_n13 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n13n clkb_n13 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n13 clk_n13 vss 3f
cclkb_n13 clkb_n13 vss 3f
xleaf_n14_0p clk_n14 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n14_0n clk_n14 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_n14_1p clk_n14 trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_n14_1n clk_n14 trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleafb_n14p clkb_n14 trunk_clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleafb_n14n clkb_n14 trunk_clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cclk_n14 clk_n14 vss 3f
cclkb_n14 clkb_n14 vss 3f
xleaf_logic0p clk_logic trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_logic0n clk_logic trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_logic1p clk_logic trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_logic1n clk_logic trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_logic2p clk_logic trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_logic2n clk_logic trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xleaf_logic3p clk_logic trunk_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xleaf_logic3n clk_logic trunk_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
cclk_logic clk_logic vss 65f

* taps through their thevenin resistance and capacitance on the ladder, 200 ohm units
.param lsb={(vrefh-vrefl)/16} kdut={floor((vcm-vrefl)/lsb+0.5)}
.param kickcharge=6m
.param k_dut={kdut}
vtap_dut tapsource_dut 0 {vcm}
rtap_dut tapsource_dut tap_dut {20+12.5*k_dut*(16-k_dut)}
ctap_dut tap_dut vss {max(10f+20f*(k_dut-1)/14, 10f+20f*(15-k_dut)/14)/kickcharge+(k_dut<8?0.6p:0)}
.param k_n1={1+(1>=kdut?1:0)}
vtap_n1 tapsource_n1 0 {vrefl+lsb*k_n1}
rtap_n1 tapsource_n1 tap_n1 {20+12.5*k_n1*(16-k_n1)}
ctap_n1 tap_n1 vss {max(10f+20f*(k_n1-1)/14, 10f+20f*(15-k_n1)/14)/kickcharge+(k_n1<8?0.6p:0)}
.param k_n2={2+(2>=kdut?1:0)}
vtap_n2 tapsource_n2 0 {vrefl+lsb*k_n2}
rtap_n2 tapsource_n2 tap_n2 {20+12.5*k_n2*(16-k_n2)}
ctap_n2 tap_n2 vss {max(10f+20f*(k_n2-1)/14, 10f+20f*(15-k_n2)/14)/kickcharge+(k_n2<8?0.6p:0)}
.param k_n3={3+(3>=kdut?1:0)}
vtap_n3 tapsource_n3 0 {vrefl+lsb*k_n3}
rtap_n3 tapsource_n3 tap_n3 {20+12.5*k_n3*(16-k_n3)}
ctap_n3 tap_n3 vss {max(10f+20f*(k_n3-1)/14, 10f+20f*(15-k_n3)/14)/kickcharge+(k_n3<8?0.6p:0)}
.param k_n4={4+(4>=kdut?1:0)}
vtap_n4 tapsource_n4 0 {vrefl+lsb*k_n4}
rtap_n4 tapsource_n4 tap_n4 {20+12.5*k_n4*(16-k_n4)}
ctap_n4 tap_n4 vss {max(10f+20f*(k_n4-1)/14, 10f+20f*(15-k_n4)/14)/kickcharge+(k_n4<8?0.6p:0)}
.param k_n5={5+(5>=kdut?1:0)}
vtap_n5 tapsource_n5 0 {vrefl+lsb*k_n5}
rtap_n5 tapsource_n5 tap_n5 {20+12.5*k_n5*(16-k_n5)}
ctap_n5 tap_n5 vss {max(10f+20f*(k_n5-1)/14, 10f+20f*(15-k_n5)/14)/kickcharge+(k_n5<8?0.6p:0)}
.param k_n6={6+(6>=kdut?1:0)}
vtap_n6 tapsource_n6 0 {vrefl+lsb*k_n6}
rtap_n6 tapsource_n6 tap_n6 {20+12.5*k_n6*(16-k_n6)}
ctap_n6 tap_n6 vss {max(10f+20f*(k_n6-1)/14, 10f+20f*(15-k_n6)/14)/kickcharge+(k_n6<8?0.6p:0)}
.param k_n7={7+(7>=kdut?1:0)}
vtap_n7 tapsource_n7 0 {vrefl+lsb*k_n7}
rtap_n7 tapsource_n7 tap_n7 {20+12.5*k_n7*(16-k_n7)}
ctap_n7 tap_n7 vss {max(10f+20f*(k_n7-1)/14, 10f+20f*(15-k_n7)/14)/kickcharge+(k_n7<8?0.6p:0)}
.param k_n8={8+(8>=kdut?1:0)}
vtap_n8 tapsource_n8 0 {vrefl+lsb*k_n8}
rtap_n8 tapsource_n8 tap_n8 {20+12.5*k_n8*(16-k_n8)}
ctap_n8 tap_n8 vss {max(10f+20f*(k_n8-1)/14, 10f+20f*(15-k_n8)/14)/kickcharge+(k_n8<8?0.6p:0)}
.param k_n9={9+(9>=kdut?1:0)}
vtap_n9 tapsource_n9 0 {vrefl+lsb*k_n9}
rtap_n9 tapsource_n9 tap_n9 {20+12.5*k_n9*(16-k_n9)}
ctap_n9 tap_n9 vss {max(10f+20f*(k_n9-1)/14, 10f+20f*(15-k_n9)/14)/kickcharge+(k_n9<8?0.6p:0)}
.param k_n10={10+(10>=kdut?1:0)}
vtap_n10 tapsource_n10 0 {vrefl+lsb*k_n10}
rtap_n10 tapsource_n10 tap_n10 {20+12.5*k_n10*(16-k_n10)}
ctap_n10 tap_n10 vss {max(10f+20f*(k_n10-1)/14, 10f+20f*(15-k_n10)/14)/kickcharge+(k_n10<8?0.6p:0)}
.param k_n11={11+(11>=kdut?1:0)}
vtap_n11 tapsource_n11 0 {vrefl+lsb*k_n11}
rtap_n11 tapsource_n11 tap_n11 {20+12.5*k_n11*(16-k_n11)}
ctap_n11 tap_n11 vss {max(10f+20f*(k_n11-1)/14, 10f+20f*(15-k_n11)/14)/kickcharge+(k_n11<8?0.6p:0)}
.param k_n12={12+(12>=kdut?1:0)}
vtap_n12 tapsource_n12 0 {vrefl+lsb*k_n12}
rtap_n12 tapsource_n12 tap_n12 {20+12.5*k_n12*(16-k_n12)}
ctap_n12 tap_n12 vss {max(10f+20f*(k_n12-1)/14, 10f+20f*(15-k_n12)/14)/kickcharge+(k_n12<8?0.6p:0)}
.param k_n13={13+(13>=kdut?1:0)}
vtap_n13 tapsource_n13 0 {vrefl+lsb*k_n13}
rtap_n13 tapsource_n13 tap_n13 {20+12.5*k_n13*(16-k_n13)}
ctap_n13 tap_n13 vss {max(10f+20f*(k_n13-1)/14, 10f+20f*(15-k_n13)/14)/kickcharge+(k_n13<8?0.6p:0)}
.param k_n14={14+(14>=kdut?1:0)}
vtap_n14 tapsource_n14 0 {vrefl+lsb*k_n14}
rtap_n14 tapsource_n14 tap_n14 {20+12.5*k_n14*(16-k_n14)}
ctap_n14 tap_n14 vss {max(10f+20f*(k_n14-1)/14, 10f+20f*(15-k_n14)/14)/kickcharge+(k_n14<8?0.6p:0)}

* input through the source and the vin bus
rsource vinsource vin {rsource}
cvin vin vss 45f

* the slice under test and its fourteen neighbours, each q loaded by an encoder flip-flop input and its wire
xdut vin tap_dut pin_clk_dut pin_clkb_dut q_dut supply_dut vss gabrine_slice
cload_dut q_dut vss 9f
xslice_n1 vin tap_n1 clk_n1 clkb_n1 q_n1 vdd vss gabrine_slice
cload_n1 q_n1 vss 9f
xslice_n2 vin tap_n2 clk_n2 clkb_n2 q_n2 vdd vss gabrine_slice
cload_n2 q_n2 vss 9f
xslice_n3 vin tap_n3 clk_n3 clkb_n3 q_n3 vdd vss gabrine_slice
cload_n3 q_n3 vss 9f
xslice_n4 vin tap_n4 clk_n4 clkb_n4 q_n4 vdd vss gabrine_slice
cload_n4 q_n4 vss 9f
xslice_n5 vin tap_n5 clk_n5 clkb_n5 q_n5 vdd vss gabrine_slice
cload_n5 q_n5 vss 9f
xslice_n6 vin tap_n6 clk_n6 clkb_n6 q_n6 vdd vss gabrine_slice
cload_n6 q_n6 vss 9f
xslice_n7 vin tap_n7 clk_n7 clkb_n7 q_n7 vdd vss gabrine_slice
cload_n7 q_n7 vss 9f
xslice_n8 vin tap_n8 clk_n8 clkb_n8 q_n8 vdd vss gabrine_slice
cload_n8 q_n8 vss 9f
xslice_n9 vin tap_n9 clk_n9 clkb_n9 q_n9 vdd vss gabrine_slice
cload_n9 q_n9 vss 9f
xslice_n10 vin tap_n10 clk_n10 clkb_n10 q_n10 vdd vss gabrine_slice
cload_n10 q_n10 vss 9f
xslice_n11 vin tap_n11 clk_n11 clkb_n11 q_n11 vdd vss gabrine_slice
cload_n11 q_n11 vss 9f
xslice_n12 vin tap_n12 clk_n12 clkb_n12 q_n12 vdd vss gabrine_slice
cload_n12 q_n12 vss 9f
xslice_n13 vin tap_n13 clk_n13 clkb_n13 q_n13 vdd vss gabrine_slice
cload_n13 q_n13 vss 9f
xslice_n14 vin tap_n14 clk_n14 clkb_n14 q_n14 vdd vss gabrine_slice
cload_n14 q_n14 vss 9f

* current meters for the energy of the slice under test
vmeter_supply vdd supply_dut 0
vmeter_clk clk_dut pin_clk_dut 0
vmeter_clkb clkb_dut pin_clkb_dut 0
