Bias settling under a stepped tone
==================================

The compression bench reads every level over its last five carrier cycles, so a level that is still moving at its end reads the gain expansion short. This record holds each level of a 1 dB grid from -24 to 4 dBm of available input 14 ns, twice the compression bench's longest level, and reads gain, phase and Q1's mean base voltage at several times into each level. It drives scoutpa with the extracted pa_core at the corner's supply and VBC 0.25 V, with the compression bench's integration (trap, reltol 5e-5, 5 ps largest step), at the points where the sign-off run showed the largest residual slope (tt, 27 C) and the largest expansion (fast, 125 C).

The last two columns of each level table give how far Q1's mean base and the return's gate D4 still move between 7 and 14 ns into the level. At tt, 27 C the expansion read at 10 ns lies within 0.002 dB of the read at 14 ns. At fast, 125 C the expansion read at 10 ns lies within 0.001 dB of the read at 14 ns.

The record comes from run folders build/run/records-settling-* at commit d1ff7b3 with uncommitted changes (deck records/settling.sp), written again by ``records/settling.py --reread`` from those folders, and doc/records/settling.log says how the runs were made.

tt, 27 C
--------

The run took 23 min of wall time.

============ ========== ================ ============== ===========
Read at (ns) P1dB (dBm) Input P1dB (dBm) Expansion (dB) AM-PM (deg)
============ ========== ================ ============== ===========
3            13.779     -0.254           3.505          8.790
5            13.773     -0.289           3.550          8.765
7            13.772     -0.302           3.560          8.764
10           13.772     -0.310           3.562          8.764
14           13.771     -0.313           3.560          8.764
============ ========== ================ ============== ===========

========= ================= ================= ================= ================== ================== ==================== ==================
Pin (dBm) Gain at 3 ns (dB) Gain at 5 ns (dB) Gain at 7 ns (dB) Gain at 10 ns (dB) Gain at 14 ns (dB) Base, 14 - 7 ns (mV) D4, 14 - 7 ns (mV)
========= ================= ================= ================= ================== ================== ==================== ==================
-24       15.033            15.062            15.074            15.081             15.084             +0.04                -0.35
-23       15.126            15.132            15.135            15.138             15.139             +0.02                -0.09
-22       15.189            15.197            15.201            15.203             15.204             -0.00                -0.10
-21       15.266            15.276            15.281            15.284             15.285             +0.01                -0.13
-20       15.361            15.373            15.379            15.383             15.384             +0.04                -0.15
-19       15.479            15.493            15.500            15.505             15.506             +0.01                -0.18
-18       15.620            15.640            15.648            15.654             15.656             +0.01                -0.22
-17       15.795            15.818            15.829            15.835             15.837             +0.05                -0.26
-16       16.006            16.033            16.045            16.052             16.055             +0.04                -0.29
-15       16.255            16.290            16.305            16.314             16.317             +0.00                -0.34
-14       16.553            16.593            16.610            16.620             16.623             +0.06                -0.38
-13       16.899            16.945            16.965            16.976             16.980             +0.08                -0.40
-12       17.293            17.347            17.368            17.379             17.384             +0.01                -0.44
-11       17.658            17.714            17.735            17.747             17.751             +0.06                -0.46
-10       17.932            17.996            18.019            18.031             18.035             +0.14                -0.45
-9        18.176            18.244            18.268            18.281             18.285             +0.05                -0.44
-8        18.381            18.460            18.487            18.500             18.504             +0.04                -0.46
-7        18.538            18.612            18.634            18.643             18.645             +0.12                -0.42
-6        18.400            18.428            18.433            18.435             18.434             +0.06                -0.30
-5        17.896            17.909            17.911            17.911             17.911             -0.07                -0.37
-4        17.228            17.235            17.236            17.236             17.236             +0.03                -0.36
-3        16.465            16.468            16.469            16.469             16.469             +0.12                -0.23
-2        15.624            15.625            15.626            15.626             15.624             -0.17                -0.27
-1        14.731            14.728            14.729            14.729             14.729             -0.01                -0.15
0         13.794            13.791            13.790            13.790             13.790             +0.23                -0.09
1         12.848            12.843            12.843            12.843             12.843             -0.11                -0.06
2         11.894            11.889            11.889            11.889             11.889             -0.04                -0.03
3         10.941            10.939            10.939            10.939             10.939             +0.09                +0.04
4         9.999             9.994             9.993             9.993              9.993              +0.05                +0.28
========= ================= ================= ================= ================== ================== ==================== ==================

fast, 125 C
-----------

The run took 22 min of wall time.

============ ========== ================ ============== ===========
Read at (ns) P1dB (dBm) Input P1dB (dBm) Expansion (dB) AM-PM (deg)
============ ========== ================ ============== ===========
3            14.881     2.154            3.567          9.559
5            14.880     2.136            3.644          9.555
7            14.880     2.129            3.665          9.556
10           14.880     2.124            3.671          9.558
14           14.879     2.121            3.670          9.560
============ ========== ================ ============== ===========

========= ================= ================= ================= ================== ================== ==================== ==================
Pin (dBm) Gain at 3 ns (dB) Gain at 5 ns (dB) Gain at 7 ns (dB) Gain at 10 ns (dB) Gain at 14 ns (dB) Base, 14 - 7 ns (mV) D4, 14 - 7 ns (mV)
========= ================= ================= ================= ================== ================== ==================== ==================
-24       13.727            13.744            13.751            13.756             13.758             +0.03                -0.26
-23       13.785            13.789            13.791            13.792             13.793             +0.02                -0.06
-22       13.825            13.830            13.832            13.834             13.835             -0.00                -0.08
-21       13.875            13.881            13.884            13.886             13.887             +0.01                -0.10
-20       13.937            13.944            13.948            13.950             13.951             +0.03                -0.12
-19       14.014            14.023            14.027            14.030             14.032             +0.01                -0.15
-18       14.108            14.120            14.126            14.129             14.131             +0.00                -0.19
-17       14.225            14.240            14.247            14.252             14.254             +0.05                -0.22
-16       14.371            14.388            14.396            14.402             14.405             +0.04                -0.26
-15       14.547            14.570            14.581            14.587             14.591             +0.01                -0.32
-14       14.763            14.791            14.803            14.811             14.815             +0.06                -0.37
-13       15.024            15.057            15.072            15.081             15.086             +0.09                -0.42
-12       15.335            15.375            15.392            15.403             15.408             +0.02                -0.48
-11       15.686            15.732            15.752            15.765             15.770             +0.07                -0.53
-10       16.006            16.059            16.081            16.094             16.099             +0.15                -0.55
-9        16.290            16.350            16.374            16.388             16.393             +0.07                -0.57
-8        16.556            16.630            16.659            16.674             16.680             +0.07                -0.61
-7        16.823            16.911            16.942            16.957             16.962             +0.19                -0.59
-6        17.085            17.177            17.210            17.225             17.229             +0.15                -0.51
-5        17.294            17.388            17.416            17.427             17.428             +0.04                -0.51
-4        17.242            17.286            17.297            17.300             17.300             +0.11                -0.46
-3        16.802            16.826            16.831            16.834             16.834             +0.16                -0.35
-2        16.176            16.192            16.195            16.197             16.197             -0.07                -0.39
-1        15.444            15.455            15.457            15.458             15.458             +0.01                -0.35
0         14.636            14.644            14.646            14.647             14.647             +0.28                -0.27
1         13.776            13.780            13.781            13.781             13.781             -0.10                -0.16
2         12.872            12.873            12.873            12.873             12.873             -0.03                -0.08
3         11.930            11.929            11.929            11.929             11.929             +0.12                -0.09
4         10.977            10.973            10.973            10.973             10.973             +0.04                +0.10
========= ================= ================= ================= ================== ================== ==================== ==================
