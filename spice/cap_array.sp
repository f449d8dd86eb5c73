* Column amplifier capacitor array
.subckt cap_array VIN INN OUT VREF AZ1 G64 AVDD AGND

* control inverters
XIA1N AZ1B AZ1 AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIA1P AZ1B AZ1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIG1N G64B G64 AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIG1P G64B G64 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIG2N G64D G64B AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIG2P G64D G64B AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* load select
* break before make: OUT never sees AGND
XLBN1 LB G64 LBM AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
XLBN2 LBM AZ1B AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
XLBP1 LB G64 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLBP2 LB AZ1B AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLNN1 LN LB AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLNN2 LN AZ1 AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLNP1 LNM LB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
XLNP2 LN AZ1 LNM AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26

* auto-zero switch
* gate on AZ1 itself: a bench can hold INN (R5)
XSAZ OUT AZ1 INN AGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* charge-injection dummy, half size (R4)
XSAZD INN AZ1B INN AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gain switches
* S1: 3 fF on INN when off (R6)
* W 4: zero far above the gain-1 crossover
* costs half of INN's leakage at 85 C
XS1 A G64B INN AGND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* S2 parks A on VREF
XS2 A G64D VREF AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* S3: transmission gate, OUT above 0.9 V at gain 1
XS3N B G64B OUT AGND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3P B G64D OUT AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* S4 parks B on VREF
XS4 B G64D VREF AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gain-1 and auto-zero load
* 459 fF: auto-zero loop's phase margin (V1)
XCG1 NL OUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* L 0.5: leakage 9 pA, not 50 (ff_hot)
XSG1 NL LB AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ties NL to OUT at gain 64: no junction forward bias
XSN NL LN OUT AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input array, 64 Cu
* each unit its own instance: own mismatch draw
* bottom plates on driven nodes: substrate C not modelled
XCI0 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI1 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI2 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI3 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI4 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI5 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI6 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI7 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI8 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI9 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI10 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI11 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI12 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI13 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI14 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI15 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI16 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI17 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI18 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI19 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI20 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI21 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI22 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI23 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI24 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI25 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI26 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI27 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI28 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI29 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI30 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI31 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI32 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI33 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI34 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI35 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI36 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI37 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI38 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI39 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI40 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI41 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI42 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI43 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI44 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI45 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI46 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI47 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI48 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI49 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI50 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI51 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI52 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI53 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI54 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI55 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI56 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI57 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI58 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI59 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI60 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI61 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI62 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI63 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* feedback unit
XCF0 INN OUT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* switched feedback units, 63 Cu
XCF1 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF2 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF3 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF4 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF5 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF6 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF7 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF8 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF9 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF10 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF11 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF12 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF13 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF14 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF15 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF16 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF17 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF18 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF19 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF20 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF21 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF22 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF23 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF24 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF25 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF26 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF27 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF28 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF29 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF30 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF31 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF32 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF33 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF34 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF35 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF36 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF37 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF38 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF39 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF40 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF41 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF42 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF43 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF44 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF45 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF46 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF47 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF48 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF49 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF50 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF51 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF52 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF53 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF54 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF55 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF56 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF57 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF58 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF59 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF60 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF61 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF62 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF63 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends cap_array
