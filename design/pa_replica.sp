.subckt pa_replica BIAS TEST ITEST VCC GND BANKB COL

* test buffer
XINV1P TESTB TEST VCC VCC sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; switches the wide XSWP gate within a few ns
XINV1N TESTB TEST GND GND sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XINV2P TESTON TESTB VCC VCC sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XINV2N TESTON TESTB GND GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* base switch
* the pmos well sits on BIAS, its source, so that no body effect eats the little overdrive left at slow and 125 C
XSWP BANKB TESTB BIAS BIAS sg13_hv_pmos w=12000u l=0.45u ng=200 as=2289p ad=2280p ps=12212.6u pd=12152u ; at most 0.22 mV (slow, 125 C) in the 270 sign-off samples, against 0.26 mV
XSWN BIAS TESTON BANKB GND sg13_hv_nmos w=1000u l=0.45u ng=40 as=197.5p ad=190p ps=1065.8u pd=1015.2u ; helps only at fast and hot
XOFFB BANKB TESTB GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the bank bases low in normal mode

* bank, one unit per q1 unit so that the two ballasts carry equal currents
XQB_001 COL BANKB GND GND npn13G2 Nx=1
XQB_002 COL BANKB GND GND npn13G2 Nx=1
XQB_003 COL BANKB GND GND npn13G2 Nx=1
XQB_004 COL BANKB GND GND npn13G2 Nx=1
XQB_005 COL BANKB GND GND npn13G2 Nx=1
XQB_006 COL BANKB GND GND npn13G2 Nx=1
XQB_007 COL BANKB GND GND npn13G2 Nx=1
XQB_008 COL BANKB GND GND npn13G2 Nx=1
XQB_009 COL BANKB GND GND npn13G2 Nx=1
XQB_010 COL BANKB GND GND npn13G2 Nx=1
XQB_011 COL BANKB GND GND npn13G2 Nx=1
XQB_012 COL BANKB GND GND npn13G2 Nx=1
XQB_013 COL BANKB GND GND npn13G2 Nx=1
XQB_014 COL BANKB GND GND npn13G2 Nx=1
XQB_015 COL BANKB GND GND npn13G2 Nx=1
XQB_016 COL BANKB GND GND npn13G2 Nx=1
XQB_017 COL BANKB GND GND npn13G2 Nx=1
XQB_018 COL BANKB GND GND npn13G2 Nx=1
XQB_019 COL BANKB GND GND npn13G2 Nx=1
XQB_020 COL BANKB GND GND npn13G2 Nx=1
XQB_021 COL BANKB GND GND npn13G2 Nx=1
XQB_022 COL BANKB GND GND npn13G2 Nx=1
XQB_023 COL BANKB GND GND npn13G2 Nx=1
XQB_024 COL BANKB GND GND npn13G2 Nx=1
XQB_025 COL BANKB GND GND npn13G2 Nx=1
XQB_026 COL BANKB GND GND npn13G2 Nx=1
XQB_027 COL BANKB GND GND npn13G2 Nx=1
XQB_028 COL BANKB GND GND npn13G2 Nx=1
XQB_029 COL BANKB GND GND npn13G2 Nx=1
XQB_030 COL BANKB GND GND npn13G2 Nx=1
XQB_031 COL BANKB GND GND npn13G2 Nx=1
XQB_032 COL BANKB GND GND npn13G2 Nx=1
XQB_033 COL BANKB GND GND npn13G2 Nx=1
XQB_034 COL BANKB GND GND npn13G2 Nx=1
XQB_035 COL BANKB GND GND npn13G2 Nx=1
XQB_036 COL BANKB GND GND npn13G2 Nx=1
XQB_037 COL BANKB GND GND npn13G2 Nx=1
XQB_038 COL BANKB GND GND npn13G2 Nx=1
XQB_039 COL BANKB GND GND npn13G2 Nx=1
XQB_040 COL BANKB GND GND npn13G2 Nx=1
XQB_041 COL BANKB GND GND npn13G2 Nx=1
XQB_042 COL BANKB GND GND npn13G2 Nx=1
XQB_043 COL BANKB GND GND npn13G2 Nx=1
XQB_044 COL BANKB GND GND npn13G2 Nx=1
XQB_045 COL BANKB GND GND npn13G2 Nx=1
XQB_046 COL BANKB GND GND npn13G2 Nx=1
XQB_047 COL BANKB GND GND npn13G2 Nx=1
XQB_048 COL BANKB GND GND npn13G2 Nx=1
XQB_049 COL BANKB GND GND npn13G2 Nx=1
XQB_050 COL BANKB GND GND npn13G2 Nx=1
XQB_051 COL BANKB GND GND npn13G2 Nx=1
XQB_052 COL BANKB GND GND npn13G2 Nx=1
XQB_053 COL BANKB GND GND npn13G2 Nx=1
XQB_054 COL BANKB GND GND npn13G2 Nx=1
XQB_055 COL BANKB GND GND npn13G2 Nx=1
XQB_056 COL BANKB GND GND npn13G2 Nx=1
XQB_057 COL BANKB GND GND npn13G2 Nx=1
XQB_058 COL BANKB GND GND npn13G2 Nx=1
XQB_059 COL BANKB GND GND npn13G2 Nx=1
XQB_060 COL BANKB GND GND npn13G2 Nx=1
XQB_061 COL BANKB GND GND npn13G2 Nx=1
XQB_062 COL BANKB GND GND npn13G2 Nx=1
XQB_063 COL BANKB GND GND npn13G2 Nx=1
XQB_064 COL BANKB GND GND npn13G2 Nx=1
XQB_065 COL BANKB GND GND npn13G2 Nx=1
XQB_066 COL BANKB GND GND npn13G2 Nx=1
XQB_067 COL BANKB GND GND npn13G2 Nx=1
XQB_068 COL BANKB GND GND npn13G2 Nx=1
XQB_069 COL BANKB GND GND npn13G2 Nx=1
XQB_070 COL BANKB GND GND npn13G2 Nx=1
XQB_071 COL BANKB GND GND npn13G2 Nx=1
XQB_072 COL BANKB GND GND npn13G2 Nx=1
XQB_073 COL BANKB GND GND npn13G2 Nx=1
XQB_074 COL BANKB GND GND npn13G2 Nx=1
XQB_075 COL BANKB GND GND npn13G2 Nx=1
XQB_076 COL BANKB GND GND npn13G2 Nx=1
XQB_077 COL BANKB GND GND npn13G2 Nx=1
XQB_078 COL BANKB GND GND npn13G2 Nx=1
XQB_079 COL BANKB GND GND npn13G2 Nx=1
XQB_080 COL BANKB GND GND npn13G2 Nx=1
XQB_081 COL BANKB GND GND npn13G2 Nx=1
XQB_082 COL BANKB GND GND npn13G2 Nx=1
XQB_083 COL BANKB GND GND npn13G2 Nx=1
XQB_084 COL BANKB GND GND npn13G2 Nx=1
XQB_085 COL BANKB GND GND npn13G2 Nx=1
XQB_086 COL BANKB GND GND npn13G2 Nx=1
XQB_087 COL BANKB GND GND npn13G2 Nx=1
XQB_088 COL BANKB GND GND npn13G2 Nx=1
XQB_089 COL BANKB GND GND npn13G2 Nx=1
XQB_090 COL BANKB GND GND npn13G2 Nx=1
XQB_091 COL BANKB GND GND npn13G2 Nx=1
XQB_092 COL BANKB GND GND npn13G2 Nx=1
XQB_093 COL BANKB GND GND npn13G2 Nx=1
XQB_094 COL BANKB GND GND npn13G2 Nx=1
XQB_095 COL BANKB GND GND npn13G2 Nx=1
XQB_096 COL BANKB GND GND npn13G2 Nx=1
XQB_097 COL BANKB GND GND npn13G2 Nx=1
XQB_098 COL BANKB GND GND npn13G2 Nx=1
XQB_099 COL BANKB GND GND npn13G2 Nx=1
XQB_100 COL BANKB GND GND npn13G2 Nx=1

* divider source degeneration, 100 units against one
XRD_001 VCC SD GND rppd w=5u l=11u
XRD_002 VCC SD GND rppd w=5u l=11u
XRD_003 VCC SD GND rppd w=5u l=11u
XRD_004 VCC SD GND rppd w=5u l=11u
XRD_005 VCC SD GND rppd w=5u l=11u
XRD_006 VCC SD GND rppd w=5u l=11u
XRD_007 VCC SD GND rppd w=5u l=11u
XRD_008 VCC SD GND rppd w=5u l=11u
XRD_009 VCC SD GND rppd w=5u l=11u
XRD_010 VCC SD GND rppd w=5u l=11u
XRD_011 VCC SD GND rppd w=5u l=11u
XRD_012 VCC SD GND rppd w=5u l=11u
XRD_013 VCC SD GND rppd w=5u l=11u
XRD_014 VCC SD GND rppd w=5u l=11u
XRD_015 VCC SD GND rppd w=5u l=11u
XRD_016 VCC SD GND rppd w=5u l=11u
XRD_017 VCC SD GND rppd w=5u l=11u
XRD_018 VCC SD GND rppd w=5u l=11u
XRD_019 VCC SD GND rppd w=5u l=11u
XRD_020 VCC SD GND rppd w=5u l=11u
XRD_021 VCC SD GND rppd w=5u l=11u
XRD_022 VCC SD GND rppd w=5u l=11u
XRD_023 VCC SD GND rppd w=5u l=11u
XRD_024 VCC SD GND rppd w=5u l=11u
XRD_025 VCC SD GND rppd w=5u l=11u
XRD_026 VCC SD GND rppd w=5u l=11u
XRD_027 VCC SD GND rppd w=5u l=11u
XRD_028 VCC SD GND rppd w=5u l=11u
XRD_029 VCC SD GND rppd w=5u l=11u
XRD_030 VCC SD GND rppd w=5u l=11u
XRD_031 VCC SD GND rppd w=5u l=11u
XRD_032 VCC SD GND rppd w=5u l=11u
XRD_033 VCC SD GND rppd w=5u l=11u
XRD_034 VCC SD GND rppd w=5u l=11u
XRD_035 VCC SD GND rppd w=5u l=11u
XRD_036 VCC SD GND rppd w=5u l=11u
XRD_037 VCC SD GND rppd w=5u l=11u
XRD_038 VCC SD GND rppd w=5u l=11u
XRD_039 VCC SD GND rppd w=5u l=11u
XRD_040 VCC SD GND rppd w=5u l=11u
XRD_041 VCC SD GND rppd w=5u l=11u
XRD_042 VCC SD GND rppd w=5u l=11u
XRD_043 VCC SD GND rppd w=5u l=11u
XRD_044 VCC SD GND rppd w=5u l=11u
XRD_045 VCC SD GND rppd w=5u l=11u
XRD_046 VCC SD GND rppd w=5u l=11u
XRD_047 VCC SD GND rppd w=5u l=11u
XRD_048 VCC SD GND rppd w=5u l=11u
XRD_049 VCC SD GND rppd w=5u l=11u
XRD_050 VCC SD GND rppd w=5u l=11u
XRD_051 VCC SD GND rppd w=5u l=11u
XRD_052 VCC SD GND rppd w=5u l=11u
XRD_053 VCC SD GND rppd w=5u l=11u
XRD_054 VCC SD GND rppd w=5u l=11u
XRD_055 VCC SD GND rppd w=5u l=11u
XRD_056 VCC SD GND rppd w=5u l=11u
XRD_057 VCC SD GND rppd w=5u l=11u
XRD_058 VCC SD GND rppd w=5u l=11u
XRD_059 VCC SD GND rppd w=5u l=11u
XRD_060 VCC SD GND rppd w=5u l=11u
XRD_061 VCC SD GND rppd w=5u l=11u
XRD_062 VCC SD GND rppd w=5u l=11u
XRD_063 VCC SD GND rppd w=5u l=11u
XRD_064 VCC SD GND rppd w=5u l=11u
XRD_065 VCC SD GND rppd w=5u l=11u
XRD_066 VCC SD GND rppd w=5u l=11u
XRD_067 VCC SD GND rppd w=5u l=11u
XRD_068 VCC SD GND rppd w=5u l=11u
XRD_069 VCC SD GND rppd w=5u l=11u
XRD_070 VCC SD GND rppd w=5u l=11u
XRD_071 VCC SD GND rppd w=5u l=11u
XRD_072 VCC SD GND rppd w=5u l=11u
XRD_073 VCC SD GND rppd w=5u l=11u
XRD_074 VCC SD GND rppd w=5u l=11u
XRD_075 VCC SD GND rppd w=5u l=11u
XRD_076 VCC SD GND rppd w=5u l=11u
XRD_077 VCC SD GND rppd w=5u l=11u
XRD_078 VCC SD GND rppd w=5u l=11u
XRD_079 VCC SD GND rppd w=5u l=11u
XRD_080 VCC SD GND rppd w=5u l=11u
XRD_081 VCC SD GND rppd w=5u l=11u
XRD_082 VCC SD GND rppd w=5u l=11u
XRD_083 VCC SD GND rppd w=5u l=11u
XRD_084 VCC SD GND rppd w=5u l=11u
XRD_085 VCC SD GND rppd w=5u l=11u
XRD_086 VCC SD GND rppd w=5u l=11u
XRD_087 VCC SD GND rppd w=5u l=11u
XRD_088 VCC SD GND rppd w=5u l=11u
XRD_089 VCC SD GND rppd w=5u l=11u
XRD_090 VCC SD GND rppd w=5u l=11u
XRD_091 VCC SD GND rppd w=5u l=11u
XRD_092 VCC SD GND rppd w=5u l=11u
XRD_093 VCC SD GND rppd w=5u l=11u
XRD_094 VCC SD GND rppd w=5u l=11u
XRD_095 VCC SD GND rppd w=5u l=11u
XRD_096 VCC SD GND rppd w=5u l=11u
XRD_097 VCC SD GND rppd w=5u l=11u
XRD_098 VCC SD GND rppd w=5u l=11u
XRD_099 VCC SD GND rppd w=5u l=11u
XRD_100 VCC SD GND rppd w=5u l=11u
XRO VCC SO GND rppd w=5u l=11u ; 41 mV of degeneration at 70 uA against threshold mismatch, 20 mV less than the 16.5 um units, which left the bank at 0.448 V

* divider, 100 to 1
XMD COL COL SD VCC sg13_hv_pmos w=30000u l=1u ng=200 as=5715p ad=5700p ps=30328.6u pd=30228u ; moderate inversion, leaves the bank at least 0.477 V at 1.4 V, slow, -40 C under mismatch
XMO ITEST COL SO VCC sg13_hv_pmos w=300u l=1u ng=2 as=108p ad=57p ps=601.4u pd=300.8u ; 300 um2 of gate for 0.26 mV of threshold sigma
XOFFG COL TESTON VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; turns the divider off in normal mode, ITEST below 1 uA within 50 ns

.ends pa_replica
