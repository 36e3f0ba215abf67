.subckt pa_cascode IN BASE OUT VCC GND MID CBB

* input
XCIN IN BASE cap_cmim w=40u l=40u ; 2.4 pF, 27 ohm at 2.45 GHz against about 200 ohm into the base
XRIN IN GND GND rppd w=2u l=0.9u ; 150 ohm, input loss that holds k above 1 at low frequency

* common-base bias, one vbe plus 89% of the supply above it
* a divider rather than a current source, so it still works with 0.1 V left at 1.4 V and -40 C
XRTOP VCC CBB GND rppd w=2u l=2.0u ; 300 ohm
XRBOT CBB DIODE GND rppd w=2u l=18u ; 2.4 kohm, about 0.25 mA through the stack
* under strong drive qcb's base current pulls cbb down and starved the diode, which stalled the time step
* at 125 c, so the diode has a feed of its own that keeps it conducting
XRDIODE VCC DIODE GND rppd w=0.5u l=6.3u ; 3.3 kohm, about 0.2 mA more, 2 mV on cbb
XQS DIODE DIODE GND GND npn13G2 Nx=1 ; one emitter at about 1.5 times the current of a qcb unit, so its vbe tracks qcb
XRBYP CBB BYP GND rppd w=20u l=0.5u ; 10 ohm, damps the bypass against the base inductance
XCBYP BYP GND cap_cmim w=80u l=80u ; 9.6 pF, holds the qcb base at rf ground

* common base, 32 emitter units for collector peaks near 40 mA
XQCB_1 OUT CBB MID GND npn13G2 Nx=4
XQCB_2 OUT CBB MID GND npn13G2 Nx=4
XQCB_3 OUT CBB MID GND npn13G2 Nx=4
XQCB_4 OUT CBB MID GND npn13G2 Nx=4
XQCB_5 OUT CBB MID GND npn13G2 Nx=4
XQCB_6 OUT CBB MID GND npn13G2 Nx=4
XQCB_7 OUT CBB MID GND npn13G2 Nx=4
XQCB_8 OUT CBB MID GND npn13G2 Nx=4

* common emitter, 100 unit instances so the kit's per-instance area draw averages out
XQ1_001 MID BASE GND GND npn13G2 Nx=1
XQ1_002 MID BASE GND GND npn13G2 Nx=1
XQ1_003 MID BASE GND GND npn13G2 Nx=1
XQ1_004 MID BASE GND GND npn13G2 Nx=1
XQ1_005 MID BASE GND GND npn13G2 Nx=1
XQ1_006 MID BASE GND GND npn13G2 Nx=1
XQ1_007 MID BASE GND GND npn13G2 Nx=1
XQ1_008 MID BASE GND GND npn13G2 Nx=1
XQ1_009 MID BASE GND GND npn13G2 Nx=1
XQ1_010 MID BASE GND GND npn13G2 Nx=1
XQ1_011 MID BASE GND GND npn13G2 Nx=1
XQ1_012 MID BASE GND GND npn13G2 Nx=1
XQ1_013 MID BASE GND GND npn13G2 Nx=1
XQ1_014 MID BASE GND GND npn13G2 Nx=1
XQ1_015 MID BASE GND GND npn13G2 Nx=1
XQ1_016 MID BASE GND GND npn13G2 Nx=1
XQ1_017 MID BASE GND GND npn13G2 Nx=1
XQ1_018 MID BASE GND GND npn13G2 Nx=1
XQ1_019 MID BASE GND GND npn13G2 Nx=1
XQ1_020 MID BASE GND GND npn13G2 Nx=1
XQ1_021 MID BASE GND GND npn13G2 Nx=1
XQ1_022 MID BASE GND GND npn13G2 Nx=1
XQ1_023 MID BASE GND GND npn13G2 Nx=1
XQ1_024 MID BASE GND GND npn13G2 Nx=1
XQ1_025 MID BASE GND GND npn13G2 Nx=1
XQ1_026 MID BASE GND GND npn13G2 Nx=1
XQ1_027 MID BASE GND GND npn13G2 Nx=1
XQ1_028 MID BASE GND GND npn13G2 Nx=1
XQ1_029 MID BASE GND GND npn13G2 Nx=1
XQ1_030 MID BASE GND GND npn13G2 Nx=1
XQ1_031 MID BASE GND GND npn13G2 Nx=1
XQ1_032 MID BASE GND GND npn13G2 Nx=1
XQ1_033 MID BASE GND GND npn13G2 Nx=1
XQ1_034 MID BASE GND GND npn13G2 Nx=1
XQ1_035 MID BASE GND GND npn13G2 Nx=1
XQ1_036 MID BASE GND GND npn13G2 Nx=1
XQ1_037 MID BASE GND GND npn13G2 Nx=1
XQ1_038 MID BASE GND GND npn13G2 Nx=1
XQ1_039 MID BASE GND GND npn13G2 Nx=1
XQ1_040 MID BASE GND GND npn13G2 Nx=1
XQ1_041 MID BASE GND GND npn13G2 Nx=1
XQ1_042 MID BASE GND GND npn13G2 Nx=1
XQ1_043 MID BASE GND GND npn13G2 Nx=1
XQ1_044 MID BASE GND GND npn13G2 Nx=1
XQ1_045 MID BASE GND GND npn13G2 Nx=1
XQ1_046 MID BASE GND GND npn13G2 Nx=1
XQ1_047 MID BASE GND GND npn13G2 Nx=1
XQ1_048 MID BASE GND GND npn13G2 Nx=1
XQ1_049 MID BASE GND GND npn13G2 Nx=1
XQ1_050 MID BASE GND GND npn13G2 Nx=1
XQ1_051 MID BASE GND GND npn13G2 Nx=1
XQ1_052 MID BASE GND GND npn13G2 Nx=1
XQ1_053 MID BASE GND GND npn13G2 Nx=1
XQ1_054 MID BASE GND GND npn13G2 Nx=1
XQ1_055 MID BASE GND GND npn13G2 Nx=1
XQ1_056 MID BASE GND GND npn13G2 Nx=1
XQ1_057 MID BASE GND GND npn13G2 Nx=1
XQ1_058 MID BASE GND GND npn13G2 Nx=1
XQ1_059 MID BASE GND GND npn13G2 Nx=1
XQ1_060 MID BASE GND GND npn13G2 Nx=1
XQ1_061 MID BASE GND GND npn13G2 Nx=1
XQ1_062 MID BASE GND GND npn13G2 Nx=1
XQ1_063 MID BASE GND GND npn13G2 Nx=1
XQ1_064 MID BASE GND GND npn13G2 Nx=1
XQ1_065 MID BASE GND GND npn13G2 Nx=1
XQ1_066 MID BASE GND GND npn13G2 Nx=1
XQ1_067 MID BASE GND GND npn13G2 Nx=1
XQ1_068 MID BASE GND GND npn13G2 Nx=1
XQ1_069 MID BASE GND GND npn13G2 Nx=1
XQ1_070 MID BASE GND GND npn13G2 Nx=1
XQ1_071 MID BASE GND GND npn13G2 Nx=1
XQ1_072 MID BASE GND GND npn13G2 Nx=1
XQ1_073 MID BASE GND GND npn13G2 Nx=1
XQ1_074 MID BASE GND GND npn13G2 Nx=1
XQ1_075 MID BASE GND GND npn13G2 Nx=1
XQ1_076 MID BASE GND GND npn13G2 Nx=1
XQ1_077 MID BASE GND GND npn13G2 Nx=1
XQ1_078 MID BASE GND GND npn13G2 Nx=1
XQ1_079 MID BASE GND GND npn13G2 Nx=1
XQ1_080 MID BASE GND GND npn13G2 Nx=1
XQ1_081 MID BASE GND GND npn13G2 Nx=1
XQ1_082 MID BASE GND GND npn13G2 Nx=1
XQ1_083 MID BASE GND GND npn13G2 Nx=1
XQ1_084 MID BASE GND GND npn13G2 Nx=1
XQ1_085 MID BASE GND GND npn13G2 Nx=1
XQ1_086 MID BASE GND GND npn13G2 Nx=1
XQ1_087 MID BASE GND GND npn13G2 Nx=1
XQ1_088 MID BASE GND GND npn13G2 Nx=1
XQ1_089 MID BASE GND GND npn13G2 Nx=1
XQ1_090 MID BASE GND GND npn13G2 Nx=1
XQ1_091 MID BASE GND GND npn13G2 Nx=1
XQ1_092 MID BASE GND GND npn13G2 Nx=1
XQ1_093 MID BASE GND GND npn13G2 Nx=1
XQ1_094 MID BASE GND GND npn13G2 Nx=1
XQ1_095 MID BASE GND GND npn13G2 Nx=1
XQ1_096 MID BASE GND GND npn13G2 Nx=1
XQ1_097 MID BASE GND GND npn13G2 Nx=1
XQ1_098 MID BASE GND GND npn13G2 Nx=1
XQ1_099 MID BASE GND GND npn13G2 Nx=1
XQ1_100 MID BASE GND GND npn13G2 Nx=1

* shunt feedback, holds k above 1 up to 10 ghz
XRFB OUT FB GND rppd w=1u l=7.5u ; 2 kohm
XCFB FB BASE cap_cmim w=11.5u l=11.5u ; 0.2 pF, blocks dc

.ends pa_cascode
