* ==================================================================================================
* flop_own.sp: input flop behind the clock gate, timing and power-up
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------------------------------
.param vdd=1.2
VDD VDD 0 {vdd}
* VDDP a 40 mV header drop under VDD; VDDPU the same, ramped from 0 at 0.1-1.1 ns
VDDP VDDP  0 {vdd-0.04}
VPU  VDDPU 0 PWL(0 0 0.1n 0 1.1n {vdd-0.04})

* --------------------------------------------------------------------------------------------------
* Clock
* --------------------------------------------------------------------------------------------------
* CLK rises at 1, 11 and 21 ns (edges 1, 2, 3) and falls at 6 and 16 ns, through a kit buffer and
* four clock gates, each loaded as in the macro by 16 flop clock pins and 5 fF of wire.
VCLK CLKS 0 PWL(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0 10.95n 0 11.05n {vdd} 15.95n {vdd} 16.05n 0 20.95n 0 21.05n {vdd})
VWLOFF WLOFFS 0 0
XBC CLK   CLKS   VDD 0 sg13g2_buf_8  ; drives the four clock gates
XBW WLOFF WLOFFS VDD 0 sg13g2_buf_2
XG1 CLK WLOFF CLKP1 VDD 0 clkgate
XCK1 CLKP1 0 cparasitic c=5f         ; clock wire
XG2 CLK WLOFF CLKP2 VDD 0 clkgate
XCK2 CLKP2 0 cparasitic c=5f         ; clock wire
XG3 CLK WLOFF CLKP3 VDD 0 clkgate
XCK3 CLKP3 0 cparasitic c=5f         ; clock wire
XG4 CLK WLOFF CLKP4 VDD 0 clkgate
XCK4 CLKP4 0 cparasitic c=5f         ; clock wire

* --------------------------------------------------------------------------------------------------
* Reference flop
* --------------------------------------------------------------------------------------------------
* Clock-to-Q and static hold, 15 fF on Q. D rises at 3 ns in the high phase (the master holds 0) and
* is captured at edge 2; it falls at 13 ns and is held 1 through the 16-21 ns low phase (the slave
* static while the master is transparent with the opposite value), then captured 0 at edge 3.
VD0 DR0 0 PWL(0 0 2.95n 0 3.05n {vdd} 12.95n {vdd} 13.05n 0)
XBD0 D0 DR0 VDDP 0 sg13g2_buf_2
XF0 CLKP1 D0 Q0 VDDP 0 inflop
XCQ0 Q0 0 cparasitic c=15f  ; control or predecode input plus wire

* --------------------------------------------------------------------------------------------------
* Setup and hold flops
* --------------------------------------------------------------------------------------------------
* Every D through a kit buffer from a PWL source with 100 ps edges, in steps of 10 ps. Setup flop
* XS<k>: D rises (source midpoint) at 11180 - 10k ps and falls 10 ns later. Hold flop XH<k>: D falls at
* 10880 + 10k ps and rises 10 ns later.
VS0 DSS0 0 PWL(0 0 11.130n 0 11.230n {vdd} 21.130n {vdd} 21.230n 0)
XBS0 DS0 DSS0 VDDP 0 sg13g2_buf_2
XS0 CLKP1 DS0 QS0 VDDP 0 inflop
XCS0 QS0 0 cparasitic c=15f
VS1 DSS1 0 PWL(0 0 11.120n 0 11.220n {vdd} 21.120n {vdd} 21.220n 0)
XBS1 DS1 DSS1 VDDP 0 sg13g2_buf_2
XS1 CLKP1 DS1 QS1 VDDP 0 inflop
XCS1 QS1 0 cparasitic c=15f
VS2 DSS2 0 PWL(0 0 11.110n 0 11.210n {vdd} 21.110n {vdd} 21.210n 0)
XBS2 DS2 DSS2 VDDP 0 sg13g2_buf_2
XS2 CLKP1 DS2 QS2 VDDP 0 inflop
XCS2 QS2 0 cparasitic c=15f
VS3 DSS3 0 PWL(0 0 11.100n 0 11.200n {vdd} 21.100n {vdd} 21.200n 0)
XBS3 DS3 DSS3 VDDP 0 sg13g2_buf_2
XS3 CLKP1 DS3 QS3 VDDP 0 inflop
XCS3 QS3 0 cparasitic c=15f
VS4 DSS4 0 PWL(0 0 11.090n 0 11.190n {vdd} 21.090n {vdd} 21.190n 0)
XBS4 DS4 DSS4 VDDP 0 sg13g2_buf_2
XS4 CLKP1 DS4 QS4 VDDP 0 inflop
XCS4 QS4 0 cparasitic c=15f
VS5 DSS5 0 PWL(0 0 11.080n 0 11.180n {vdd} 21.080n {vdd} 21.180n 0)
XBS5 DS5 DSS5 VDDP 0 sg13g2_buf_2
XS5 CLKP1 DS5 QS5 VDDP 0 inflop
XCS5 QS5 0 cparasitic c=15f
VS6 DSS6 0 PWL(0 0 11.070n 0 11.170n {vdd} 21.070n {vdd} 21.170n 0)
XBS6 DS6 DSS6 VDDP 0 sg13g2_buf_2
XS6 CLKP1 DS6 QS6 VDDP 0 inflop
XCS6 QS6 0 cparasitic c=15f
VS7 DSS7 0 PWL(0 0 11.060n 0 11.160n {vdd} 21.060n {vdd} 21.160n 0)
XBS7 DS7 DSS7 VDDP 0 sg13g2_buf_2
XS7 CLKP1 DS7 QS7 VDDP 0 inflop
XCS7 QS7 0 cparasitic c=15f
VS8 DSS8 0 PWL(0 0 11.050n 0 11.150n {vdd} 21.050n {vdd} 21.150n 0)
XBS8 DS8 DSS8 VDDP 0 sg13g2_buf_2
XS8 CLKP1 DS8 QS8 VDDP 0 inflop
XCS8 QS8 0 cparasitic c=15f
VS9 DSS9 0 PWL(0 0 11.040n 0 11.140n {vdd} 21.040n {vdd} 21.140n 0)
XBS9 DS9 DSS9 VDDP 0 sg13g2_buf_2
XS9 CLKP1 DS9 QS9 VDDP 0 inflop
XCS9 QS9 0 cparasitic c=15f
VS10 DSS10 0 PWL(0 0 11.030n 0 11.130n {vdd} 21.030n {vdd} 21.130n 0)
XBS10 DS10 DSS10 VDDP 0 sg13g2_buf_2
XS10 CLKP1 DS10 QS10 VDDP 0 inflop
XCS10 QS10 0 cparasitic c=15f
VS11 DSS11 0 PWL(0 0 11.020n 0 11.120n {vdd} 21.020n {vdd} 21.120n 0)
XBS11 DS11 DSS11 VDDP 0 sg13g2_buf_2
XS11 CLKP1 DS11 QS11 VDDP 0 inflop
XCS11 QS11 0 cparasitic c=15f
VS12 DSS12 0 PWL(0 0 11.010n 0 11.110n {vdd} 21.010n {vdd} 21.110n 0)
XBS12 DS12 DSS12 VDDP 0 sg13g2_buf_2
XS12 CLKP1 DS12 QS12 VDDP 0 inflop
XCS12 QS12 0 cparasitic c=15f
VS13 DSS13 0 PWL(0 0 11.000n 0 11.100n {vdd} 21.000n {vdd} 21.100n 0)
XBS13 DS13 DSS13 VDDP 0 sg13g2_buf_2
XS13 CLKP1 DS13 QS13 VDDP 0 inflop
XCS13 QS13 0 cparasitic c=15f
VS14 DSS14 0 PWL(0 0 10.990n 0 11.090n {vdd} 20.990n {vdd} 21.090n 0)
XBS14 DS14 DSS14 VDDP 0 sg13g2_buf_2
XS14 CLKP1 DS14 QS14 VDDP 0 inflop
XCS14 QS14 0 cparasitic c=15f
VS15 DSS15 0 PWL(0 0 10.980n 0 11.080n {vdd} 20.980n {vdd} 21.080n 0)
XBS15 DS15 DSS15 VDDP 0 sg13g2_buf_2
XS15 CLKP1 DS15 QS15 VDDP 0 inflop
XCS15 QS15 0 cparasitic c=15f
VS16 DSS16 0 PWL(0 0 10.970n 0 11.070n {vdd} 20.970n {vdd} 21.070n 0)
XBS16 DS16 DSS16 VDDP 0 sg13g2_buf_2
XS16 CLKP2 DS16 QS16 VDDP 0 inflop
XCS16 QS16 0 cparasitic c=15f
VS17 DSS17 0 PWL(0 0 10.960n 0 11.060n {vdd} 20.960n {vdd} 21.060n 0)
XBS17 DS17 DSS17 VDDP 0 sg13g2_buf_2
XS17 CLKP2 DS17 QS17 VDDP 0 inflop
XCS17 QS17 0 cparasitic c=15f
VS18 DSS18 0 PWL(0 0 10.950n 0 11.050n {vdd} 20.950n {vdd} 21.050n 0)
XBS18 DS18 DSS18 VDDP 0 sg13g2_buf_2
XS18 CLKP2 DS18 QS18 VDDP 0 inflop
XCS18 QS18 0 cparasitic c=15f
VS19 DSS19 0 PWL(0 0 10.940n 0 11.040n {vdd} 20.940n {vdd} 21.040n 0)
XBS19 DS19 DSS19 VDDP 0 sg13g2_buf_2
XS19 CLKP2 DS19 QS19 VDDP 0 inflop
XCS19 QS19 0 cparasitic c=15f
VS20 DSS20 0 PWL(0 0 10.930n 0 11.030n {vdd} 20.930n {vdd} 21.030n 0)
XBS20 DS20 DSS20 VDDP 0 sg13g2_buf_2
XS20 CLKP2 DS20 QS20 VDDP 0 inflop
XCS20 QS20 0 cparasitic c=15f
VS21 DSS21 0 PWL(0 0 10.920n 0 11.020n {vdd} 20.920n {vdd} 21.020n 0)
XBS21 DS21 DSS21 VDDP 0 sg13g2_buf_2
XS21 CLKP2 DS21 QS21 VDDP 0 inflop
XCS21 QS21 0 cparasitic c=15f
VS22 DSS22 0 PWL(0 0 10.910n 0 11.010n {vdd} 20.910n {vdd} 21.010n 0)
XBS22 DS22 DSS22 VDDP 0 sg13g2_buf_2
XS22 CLKP2 DS22 QS22 VDDP 0 inflop
XCS22 QS22 0 cparasitic c=15f
VS23 DSS23 0 PWL(0 0 10.900n 0 11.000n {vdd} 20.900n {vdd} 21.000n 0)
XBS23 DS23 DSS23 VDDP 0 sg13g2_buf_2
XS23 CLKP2 DS23 QS23 VDDP 0 inflop
XCS23 QS23 0 cparasitic c=15f
VS24 DSS24 0 PWL(0 0 10.890n 0 10.990n {vdd} 20.890n {vdd} 20.990n 0)
XBS24 DS24 DSS24 VDDP 0 sg13g2_buf_2
XS24 CLKP2 DS24 QS24 VDDP 0 inflop
XCS24 QS24 0 cparasitic c=15f
VS25 DSS25 0 PWL(0 0 10.880n 0 10.980n {vdd} 20.880n {vdd} 20.980n 0)
XBS25 DS25 DSS25 VDDP 0 sg13g2_buf_2
XS25 CLKP2 DS25 QS25 VDDP 0 inflop
XCS25 QS25 0 cparasitic c=15f
VS26 DSS26 0 PWL(0 0 10.870n 0 10.970n {vdd} 20.870n {vdd} 20.970n 0)
XBS26 DS26 DSS26 VDDP 0 sg13g2_buf_2
XS26 CLKP2 DS26 QS26 VDDP 0 inflop
XCS26 QS26 0 cparasitic c=15f
VS27 DSS27 0 PWL(0 0 10.860n 0 10.960n {vdd} 20.860n {vdd} 20.960n 0)
XBS27 DS27 DSS27 VDDP 0 sg13g2_buf_2
XS27 CLKP2 DS27 QS27 VDDP 0 inflop
XCS27 QS27 0 cparasitic c=15f
VS28 DSS28 0 PWL(0 0 10.850n 0 10.950n {vdd} 20.850n {vdd} 20.950n 0)
XBS28 DS28 DSS28 VDDP 0 sg13g2_buf_2
XS28 CLKP2 DS28 QS28 VDDP 0 inflop
XCS28 QS28 0 cparasitic c=15f
VS29 DSS29 0 PWL(0 0 10.840n 0 10.940n {vdd} 20.840n {vdd} 20.940n 0)
XBS29 DS29 DSS29 VDDP 0 sg13g2_buf_2
XS29 CLKP2 DS29 QS29 VDDP 0 inflop
XCS29 QS29 0 cparasitic c=15f
VS30 DSS30 0 PWL(0 0 10.830n 0 10.930n {vdd} 20.830n {vdd} 20.930n 0)
XBS30 DS30 DSS30 VDDP 0 sg13g2_buf_2
XS30 CLKP2 DS30 QS30 VDDP 0 inflop
XCS30 QS30 0 cparasitic c=15f
VS31 DSS31 0 PWL(0 0 10.820n 0 10.920n {vdd} 20.820n {vdd} 20.920n 0)
XBS31 DS31 DSS31 VDDP 0 sg13g2_buf_2
XS31 CLKP2 DS31 QS31 VDDP 0 inflop
XCS31 QS31 0 cparasitic c=15f
VH0 DHS0 0 PWL(0 {vdd} 10.830n {vdd} 10.930n 0 20.830n 0 20.930n {vdd})
XBH0 DH0 DHS0 VDDP 0 sg13g2_buf_2
XH0 CLKP3 DH0 QH0 VDDP 0 inflop
XCH0 QH0 0 cparasitic c=15f
VH1 DHS1 0 PWL(0 {vdd} 10.840n {vdd} 10.940n 0 20.840n 0 20.940n {vdd})
XBH1 DH1 DHS1 VDDP 0 sg13g2_buf_2
XH1 CLKP3 DH1 QH1 VDDP 0 inflop
XCH1 QH1 0 cparasitic c=15f
VH2 DHS2 0 PWL(0 {vdd} 10.850n {vdd} 10.950n 0 20.850n 0 20.950n {vdd})
XBH2 DH2 DHS2 VDDP 0 sg13g2_buf_2
XH2 CLKP3 DH2 QH2 VDDP 0 inflop
XCH2 QH2 0 cparasitic c=15f
VH3 DHS3 0 PWL(0 {vdd} 10.860n {vdd} 10.960n 0 20.860n 0 20.960n {vdd})
XBH3 DH3 DHS3 VDDP 0 sg13g2_buf_2
XH3 CLKP3 DH3 QH3 VDDP 0 inflop
XCH3 QH3 0 cparasitic c=15f
VH4 DHS4 0 PWL(0 {vdd} 10.870n {vdd} 10.970n 0 20.870n 0 20.970n {vdd})
XBH4 DH4 DHS4 VDDP 0 sg13g2_buf_2
XH4 CLKP3 DH4 QH4 VDDP 0 inflop
XCH4 QH4 0 cparasitic c=15f
VH5 DHS5 0 PWL(0 {vdd} 10.880n {vdd} 10.980n 0 20.880n 0 20.980n {vdd})
XBH5 DH5 DHS5 VDDP 0 sg13g2_buf_2
XH5 CLKP3 DH5 QH5 VDDP 0 inflop
XCH5 QH5 0 cparasitic c=15f
VH6 DHS6 0 PWL(0 {vdd} 10.890n {vdd} 10.990n 0 20.890n 0 20.990n {vdd})
XBH6 DH6 DHS6 VDDP 0 sg13g2_buf_2
XH6 CLKP3 DH6 QH6 VDDP 0 inflop
XCH6 QH6 0 cparasitic c=15f
VH7 DHS7 0 PWL(0 {vdd} 10.900n {vdd} 11.000n 0 20.900n 0 21.000n {vdd})
XBH7 DH7 DHS7 VDDP 0 sg13g2_buf_2
XH7 CLKP3 DH7 QH7 VDDP 0 inflop
XCH7 QH7 0 cparasitic c=15f
VH8 DHS8 0 PWL(0 {vdd} 10.910n {vdd} 11.010n 0 20.910n 0 21.010n {vdd})
XBH8 DH8 DHS8 VDDP 0 sg13g2_buf_2
XH8 CLKP3 DH8 QH8 VDDP 0 inflop
XCH8 QH8 0 cparasitic c=15f
VH9 DHS9 0 PWL(0 {vdd} 10.920n {vdd} 11.020n 0 20.920n 0 21.020n {vdd})
XBH9 DH9 DHS9 VDDP 0 sg13g2_buf_2
XH9 CLKP3 DH9 QH9 VDDP 0 inflop
XCH9 QH9 0 cparasitic c=15f
VH10 DHS10 0 PWL(0 {vdd} 10.930n {vdd} 11.030n 0 20.930n 0 21.030n {vdd})
XBH10 DH10 DHS10 VDDP 0 sg13g2_buf_2
XH10 CLKP3 DH10 QH10 VDDP 0 inflop
XCH10 QH10 0 cparasitic c=15f
VH11 DHS11 0 PWL(0 {vdd} 10.940n {vdd} 11.040n 0 20.940n 0 21.040n {vdd})
XBH11 DH11 DHS11 VDDP 0 sg13g2_buf_2
XH11 CLKP3 DH11 QH11 VDDP 0 inflop
XCH11 QH11 0 cparasitic c=15f
VH12 DHS12 0 PWL(0 {vdd} 10.950n {vdd} 11.050n 0 20.950n 0 21.050n {vdd})
XBH12 DH12 DHS12 VDDP 0 sg13g2_buf_2
XH12 CLKP3 DH12 QH12 VDDP 0 inflop
XCH12 QH12 0 cparasitic c=15f
VH13 DHS13 0 PWL(0 {vdd} 10.960n {vdd} 11.060n 0 20.960n 0 21.060n {vdd})
XBH13 DH13 DHS13 VDDP 0 sg13g2_buf_2
XH13 CLKP3 DH13 QH13 VDDP 0 inflop
XCH13 QH13 0 cparasitic c=15f
VH14 DHS14 0 PWL(0 {vdd} 10.970n {vdd} 11.070n 0 20.970n 0 21.070n {vdd})
XBH14 DH14 DHS14 VDDP 0 sg13g2_buf_2
XH14 CLKP3 DH14 QH14 VDDP 0 inflop
XCH14 QH14 0 cparasitic c=15f
VH15 DHS15 0 PWL(0 {vdd} 10.980n {vdd} 11.080n 0 20.980n 0 21.080n {vdd})
XBH15 DH15 DHS15 VDDP 0 sg13g2_buf_2
XH15 CLKP3 DH15 QH15 VDDP 0 inflop
XCH15 QH15 0 cparasitic c=15f
VH16 DHS16 0 PWL(0 {vdd} 10.990n {vdd} 11.090n 0 20.990n 0 21.090n {vdd})
XBH16 DH16 DHS16 VDDP 0 sg13g2_buf_2
XH16 CLKP4 DH16 QH16 VDDP 0 inflop
XCH16 QH16 0 cparasitic c=15f
VH17 DHS17 0 PWL(0 {vdd} 11.000n {vdd} 11.100n 0 21.000n 0 21.100n {vdd})
XBH17 DH17 DHS17 VDDP 0 sg13g2_buf_2
XH17 CLKP4 DH17 QH17 VDDP 0 inflop
XCH17 QH17 0 cparasitic c=15f
VH18 DHS18 0 PWL(0 {vdd} 11.010n {vdd} 11.110n 0 21.010n 0 21.110n {vdd})
XBH18 DH18 DHS18 VDDP 0 sg13g2_buf_2
XH18 CLKP4 DH18 QH18 VDDP 0 inflop
XCH18 QH18 0 cparasitic c=15f
VH19 DHS19 0 PWL(0 {vdd} 11.020n {vdd} 11.120n 0 21.020n 0 21.120n {vdd})
XBH19 DH19 DHS19 VDDP 0 sg13g2_buf_2
XH19 CLKP4 DH19 QH19 VDDP 0 inflop
XCH19 QH19 0 cparasitic c=15f
VH20 DHS20 0 PWL(0 {vdd} 11.030n {vdd} 11.130n 0 21.030n 0 21.130n {vdd})
XBH20 DH20 DHS20 VDDP 0 sg13g2_buf_2
XH20 CLKP4 DH20 QH20 VDDP 0 inflop
XCH20 QH20 0 cparasitic c=15f
VH21 DHS21 0 PWL(0 {vdd} 11.040n {vdd} 11.140n 0 21.040n 0 21.140n {vdd})
XBH21 DH21 DHS21 VDDP 0 sg13g2_buf_2
XH21 CLKP4 DH21 QH21 VDDP 0 inflop
XCH21 QH21 0 cparasitic c=15f
VH22 DHS22 0 PWL(0 {vdd} 11.050n {vdd} 11.150n 0 21.050n 0 21.150n {vdd})
XBH22 DH22 DHS22 VDDP 0 sg13g2_buf_2
XH22 CLKP4 DH22 QH22 VDDP 0 inflop
XCH22 QH22 0 cparasitic c=15f
VH23 DHS23 0 PWL(0 {vdd} 11.060n {vdd} 11.160n 0 21.060n 0 21.160n {vdd})
XBH23 DH23 DHS23 VDDP 0 sg13g2_buf_2
XH23 CLKP4 DH23 QH23 VDDP 0 inflop
XCH23 QH23 0 cparasitic c=15f
VH24 DHS24 0 PWL(0 {vdd} 11.070n {vdd} 11.170n 0 21.070n 0 21.170n {vdd})
XBH24 DH24 DHS24 VDDP 0 sg13g2_buf_2
XH24 CLKP4 DH24 QH24 VDDP 0 inflop
XCH24 QH24 0 cparasitic c=15f
VH25 DHS25 0 PWL(0 {vdd} 11.080n {vdd} 11.180n 0 21.080n 0 21.180n {vdd})
XBH25 DH25 DHS25 VDDP 0 sg13g2_buf_2
XH25 CLKP4 DH25 QH25 VDDP 0 inflop
XCH25 QH25 0 cparasitic c=15f
VH26 DHS26 0 PWL(0 {vdd} 11.090n {vdd} 11.190n 0 21.090n 0 21.190n {vdd})
XBH26 DH26 DHS26 VDDP 0 sg13g2_buf_2
XH26 CLKP4 DH26 QH26 VDDP 0 inflop
XCH26 QH26 0 cparasitic c=15f
VH27 DHS27 0 PWL(0 {vdd} 11.100n {vdd} 11.200n 0 21.100n 0 21.200n {vdd})
XBH27 DH27 DHS27 VDDP 0 sg13g2_buf_2
XH27 CLKP4 DH27 QH27 VDDP 0 inflop
XCH27 QH27 0 cparasitic c=15f
VH28 DHS28 0 PWL(0 {vdd} 11.110n {vdd} 11.210n 0 21.110n 0 21.210n {vdd})
XBH28 DH28 DHS28 VDDP 0 sg13g2_buf_2
XH28 CLKP4 DH28 QH28 VDDP 0 inflop
XCH28 QH28 0 cparasitic c=15f
VH29 DHS29 0 PWL(0 {vdd} 11.120n {vdd} 11.220n 0 21.120n 0 21.220n {vdd})
XBH29 DH29 DHS29 VDDP 0 sg13g2_buf_2
XH29 CLKP4 DH29 QH29 VDDP 0 inflop
XCH29 QH29 0 cparasitic c=15f
VH30 DHS30 0 PWL(0 {vdd} 11.130n {vdd} 11.230n 0 21.130n 0 21.230n {vdd})
XBH30 DH30 DHS30 VDDP 0 sg13g2_buf_2
XH30 CLKP4 DH30 QH30 VDDP 0 inflop
XCH30 QH30 0 cparasitic c=15f
VH31 DHS31 0 PWL(0 {vdd} 11.140n {vdd} 11.240n 0 21.140n 0 21.240n {vdd})
XBH31 DH31 DHS31 VDDP 0 sg13g2_buf_2
XH31 CLKP4 DH31 QH31 VDDP 0 inflop
XCH31 QH31 0 cparasitic c=15f

* --------------------------------------------------------------------------------------------------
* Power-up flops
* --------------------------------------------------------------------------------------------------
* On VDDPU, CLKP held low as in power-down, D=1 and D=0 from the always-on side
VDP1 DPS1 0 {vdd}
XBP1 DP1 DPS1 VDD 0 sg13g2_buf_2
XP1 0 DP1 QP1 VDDPU 0 inflop
XBP2 DP2 0 VDD 0 sg13g2_buf_2
XP2 0 DP2 QP2 VDDPU 0 inflop

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.save v(CLK) v(CLKP1) v(CLKP2) v(CLKP3) v(CLKP4) v(VDDP) v(D0) v(Q0) v(QP1) v(QP2) i(VPU) v(DS0)
.save v(QS0) v(DS1) v(QS1) v(DS2) v(QS2) v(DS3) v(QS3) v(DS4) v(QS4) v(DS5) v(QS5) v(DS6)
.save v(QS6) v(DS7) v(QS7) v(DS8) v(QS8) v(DS9) v(QS9) v(DS10) v(QS10) v(DS11) v(QS11) v(DS12)
.save v(QS12) v(DS13) v(QS13) v(DS14) v(QS14) v(DS15) v(QS15) v(DS16) v(QS16) v(DS17) v(QS17) v(DS18)
.save v(QS18) v(DS19) v(QS19) v(DS20) v(QS20) v(DS21) v(QS21) v(DS22) v(QS22) v(DS23) v(QS23) v(DS24)
.save v(QS24) v(DS25) v(QS25) v(DS26) v(QS26) v(DS27) v(QS27) v(DS28) v(QS28) v(DS29) v(QS29) v(DS30)
.save v(QS30) v(DS31) v(QS31) v(DH0) v(QH0) v(DH1) v(QH1) v(DH2) v(QH2) v(DH3) v(QH3) v(DH4)
.save v(QH4) v(DH5) v(QH5) v(DH6) v(QH6) v(DH7) v(QH7) v(DH8) v(QH8) v(DH9) v(QH9) v(DH10)
.save v(QH10) v(DH11) v(QH11) v(DH12) v(QH12) v(DH13) v(QH13) v(DH14) v(QH14) v(DH15) v(QH15) v(DH16)
.save v(QH16) v(DH17) v(QH17) v(DH18) v(QH18) v(DH19) v(QH19) v(DH20) v(QH20) v(DH21) v(QH21) v(DH22)
.save v(QH22) v(DH23) v(QH23) v(DH24) v(QH24) v(DH25) v(QH25) v(DH26) v(QH26) v(DH27) v(QH27) v(DH28)
.save v(QH28) v(DH29) v(QH29) v(DH30) v(QH30) v(DH31) v(QH31)
.control
set num_threads=1
tran 20p 23.5n
let vh = v(VDDP)[0]/2
let vq = v(VDDP)[0]
* Clock gate delay
meas tran tck2 when v(CLK)=0.6 rise=2
meas tran tc1a when v(CLKP1)=0.6 rise=2
meas tran tc1b when v(CLKP1)=0.6 rise=3
meas tran tc2a when v(CLKP2)=0.6 rise=2
meas tran tc2b when v(CLKP2)=0.6 rise=3
meas tran tc3a when v(CLKP3)=0.6 rise=2
meas tran tc3b when v(CLKP3)=0.6 rise=3
meas tran tc4a when v(CLKP4)=0.6 rise=2
meas tran tc4b when v(CLKP4)=0.6 rise=3
let t_clkgate_ps = (tc1a - tck2)*1e12
echo "t_clkgate_ps = $&t_clkgate_ps"
* Clock-to-Q and static hold of the reference flop
meas tran tqr when v(Q0)=$&vh rise=1 td=11n
meas tran tqf when v(Q0)=$&vh fall=1 td=21n
let tcq_rise_ps = (tqr - tc1a)*1e12
let tcq_fall_ps = (tqf - tc1b)*1e12
echo "tcq_rise_ps = $&tcq_rise_ps"
echo "tcq_fall_ps = $&tcq_fall_ps"
meas tran q0max max v(Q0) from=2n to=11.1n
meas tran q1min min v(Q0) from=12n to=21.1n
let q0_low_max_mv = q0max*1000
let q1_high_droop_mv = (vq - q1min)*1000
echo "q0_low_max_mv = $&q0_low_max_mv"
echo "q1_high_droop_mv = $&q1_high_droop_mv"
* Setup: the least D-pin-to-CLKP time (50 % points) that still captures; setup10 also needs a
* clock-to-Q within 1.1 x the reference's. A figure at the end of its sweep is range-bound.
let su_r = 1000
let su_f = 1000
let su10_r = 1000
let su10_f = 1000
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  if $k < 16
    let ta = tc1a
    let tb = tc1b
  else
    let ta = tc2a
    let tb = tc2b
  end
  meas tran tdr when v(DS$k)=$&vh rise=1
  meas tran tdf when v(DS$k)=$&vh fall=1
  let sr = (ta - tdr)*1e12
  let sf = (tb - tdf)*1e12
  meas tran qa find v(QS$k) at=16n
  meas tran qb find v(QS$k) at=23.4n
  if qa > vh
    meas tran tqa when v(QS$k)=$&vh rise=1 td=10.9n
    let cq = (tqa - ta)*1e12
    if sr < su_r
      let su_r = sr
    end
    if cq < 1.1*tcq_rise_ps
      if sr < su10_r
        let su10_r = sr
      end
    end
  end
  if qb < vh
    meas tran tqb when v(QS$k)=$&vh fall=1 td=20.9n
    let cq = (tqb - tb)*1e12
    if sf < su_f
      let su_f = sf
    end
    if cq < 1.1*tcq_fall_ps
      if sf < su10_f
        let su10_f = sf
      end
    end
  end
end
echo "setup_rise_ps = $&su_r"
echo "setup_fall_ps = $&su_f"
echo "setup10_rise_ps = $&su10_r"
echo "setup10_fall_ps = $&su10_f"
* Hold: the least CLKP-to-D-pin time that still keeps the old value (negative: before the edge)
let ho_r = 1000
let ho_f = 1000
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  if $k < 16
    let ta = tc3a
    let tb = tc3b
  else
    let ta = tc4a
    let tb = tc4b
  end
  meas tran tdf when v(DH$k)=$&vh fall=1
  meas tran tdr when v(DH$k)=$&vh rise=1
  let hf = (tdf - ta)*1e12
  let hr = (tdr - tb)*1e12
  meas tran qa find v(QH$k) at=16n
  meas tran qb find v(QH$k) at=23.4n
  if qa > vh
    if hf < ho_f
      let ho_f = hf
    end
  end
  if qb < vh
    if hr < ho_r
      let ho_r = hr
    end
  end
end
echo "hold_fall_ps = $&ho_f"
echo "hold_rise_ps = $&ho_r"
* Hold margin: the framer changes D 150 ps after CLK at the pin, 150 ps - t_clkgate after CLKP
let hw = ho_f
if ho_r > ho_f
  let hw = ho_r
end
let hold_req_ps = 150 - t_clkgate_ps
let hold_margin_ps = hold_req_ps - hw
echo "hold_req_ps = $&hold_req_ps"
echo "hold_margin_ps = $&hold_margin_ps"
* Power-up: supply current of both flops over 20-23 ns, leakage only when there is no crowbar
meas tran ipu avg i(VPU) from=20n to=23n
let ipu_na = abs(ipu)*1e9
echo "ipu_na = $&ipu_na"
meas tran qp1 find v(QP1) at=23n
meas tran qp2 find v(QP2) at=23n
echo "qp1_v = $&qp1"
echo "qp2_v = $&qp2"
.endc
.end
