Bias settling under a stepped tone
==================================

The compression bench reads every level over its last five carrier cycles, so a level that is still moving at its end reads the gain expansion short. This record holds each level of a 1 dB grid from -24 to 4 dBm of available input 14 ns, twice the compression bench's longest level, and reads gain, phase and Q1's mean base voltage at several times into each level. It drives scoutpa with the extracted pa_core at the corner's supply and VBC 0.25 V, with the compression bench's integration (trap, reltol 5e-5, 5 ps largest step), at the points where the sign-off run showed the largest residual slope (tt, 27 C) and the largest expansion (fast, 125 C).

The gate node D4 of the return mirror, 21 wide PMOS near threshold at 10 uA, is the slowest node. It still moves several mV between 7 and 14 ns into a level, with a time constant near 5 ns, and Q1's base and the gain follow it. Even on this grid the expansion read at 10 ns lies 0.02 to 0.03 dB below the read at 14 ns, which is itself not quite settled.

The record comes from run folders build/run/records-settling-* at commit 40249a4 with uncommitted changes (deck records/settling.sp), written again by ``records/settling.py --reread`` from those folders, and doc/records/settling.log says how the runs were made.

tt, 27 C
--------

The run took 25 min of wall time.

============ ========== ================ ============== ===========
Read at (ns) P1dB (dBm) Input P1dB (dBm) Expansion (dB) AM-PM (deg)
============ ========== ================ ============== ===========
3            13.819     -0.193           3.411          8.805
5            13.825     -0.202           3.474          8.801
7            13.830     -0.206           3.515          8.809
10           13.834     -0.215           3.549          8.813
14           13.836     -0.226           3.571          8.818
============ ========== ================ ============== ===========

========= ================= ================= ================= ================== ================== ==================== ==================
Pin (dBm) Gain at 3 ns (dB) Gain at 5 ns (dB) Gain at 7 ns (dB) Gain at 10 ns (dB) Gain at 14 ns (dB) Base, 14 - 7 ns (mV) D4, 14 - 7 ns (mV)
========= ================= ================= ================= ================== ================== ==================== ==================
-24       15.012            15.026            15.037            15.050             15.061             +0.10                -1.50
-23       15.103            15.109            15.116            15.123             15.129             +0.06                -0.82
-22       15.175            15.180            15.185            15.192             15.197             +0.03                -0.71
-21       15.251            15.258            15.263            15.270             15.277             +0.05                -0.80
-20       15.343            15.350            15.357            15.366             15.373             +0.08                -0.97
-19       15.455            15.464            15.472            15.483             15.492             +0.07                -1.20
-18       15.590            15.602            15.612            15.626             15.637             +0.08                -1.48
-17       15.756            15.770            15.784            15.799             15.813             +0.15                -1.83
-16       15.956            15.973            15.989            16.009             16.026             +0.16                -2.23
-15       16.195            16.218            16.238            16.261             16.282             +0.15                -2.74
-14       16.479            16.507            16.530            16.559             16.583             +0.25                -3.30
-13       16.812            16.844            16.873            16.907             16.935             +0.32                -3.95
-12       17.192            17.231            17.265            17.303             17.336             +0.31                -4.69
-11       17.552            17.595            17.631            17.674             17.707             +0.41                -5.46
-10       17.822            17.873            17.915            17.960             17.995             +0.56                -6.24
-9        18.058            18.117            18.163            18.213             18.250             +0.56                -7.11
-8        18.260            18.333            18.387            18.440             18.477             +0.64                -8.02
-7        18.423            18.500            18.551            18.599             18.632             +0.80                -8.86
-6        18.319            18.357            18.388            18.420             18.439             +0.73                -9.56
-5        17.840            17.868            17.892            17.915             17.929             +0.58                -10.02
-4        17.194            17.219            17.238            17.256             17.267             +0.65                -10.26
-3        16.453            16.473            16.489            16.503             16.511             +0.66                -10.47
-2        15.631            15.646            15.658            15.669             15.673             +0.27                -10.94
-1        14.752            14.762            14.771            14.778             14.781             +0.29                -11.40
0         13.834            13.840            13.845            13.849             13.851             +0.44                -10.38
1         12.901            12.902            12.905            12.906             12.907             -0.04                -3.52
2         11.948            11.947            11.947            11.947             11.948             -0.03                -0.41
3         10.988            10.989            10.989            10.989             10.989             +0.09                -0.05
4         10.040            10.036            10.036            10.036             10.036             +0.05                +0.13
========= ================= ================= ================= ================== ================== ==================== ==================

fast, 125 C
-----------

The run took 23 min of wall time.

============ ========== ================ ============== ===========
Read at (ns) P1dB (dBm) Input P1dB (dBm) Expansion (dB) AM-PM (deg)
============ ========== ================ ============== ===========
3            14.896     2.205            3.444          9.579
5            14.908     2.209            3.522          9.583
7            14.916     2.212            3.572          9.590
10           14.923     2.212            3.618          9.594
14           14.927     2.209            3.650          9.600
============ ========== ================ ============== ===========

========= ================= ================= ================= ================== ================== ==================== ==================
Pin (dBm) Gain at 3 ns (dB) Gain at 5 ns (dB) Gain at 7 ns (dB) Gain at 10 ns (dB) Gain at 14 ns (dB) Base, 14 - 7 ns (mV) D4, 14 - 7 ns (mV)
========= ================= ================= ================= ================== ================== ==================== ==================
-24       13.691            13.699            13.704            13.711             13.718             +0.07                -0.97
-23       13.745            13.748            13.752            13.756             13.760             +0.05                -0.57
-22       13.790            13.794            13.797            13.800             13.804             +0.02                -0.50
-21       13.840            13.843            13.847            13.851             13.855             +0.04                -0.56
-20       13.899            13.904            13.908            13.913             13.917             +0.06                -0.67
-19       13.973            13.978            13.983            13.989             13.995             +0.05                -0.83
-18       14.062            14.069            14.075            14.083             14.090             +0.06                -1.04
-17       14.174            14.182            14.190            14.200             14.209             +0.11                -1.30
-16       14.312            14.321            14.331            14.343             14.354             +0.12                -1.61
-15       14.479            14.493            14.505            14.520             14.534             +0.11                -2.01
-14       14.684            14.701            14.716            14.734             14.751             +0.20                -2.47
-13       14.933            14.952            14.971            14.994             15.014             +0.25                -3.04
-12       15.229            15.254            15.277            15.304             15.329             +0.23                -3.72
-11       15.567            15.597            15.624            15.657             15.685             +0.34                -4.51
-10       15.881            15.916            15.947            15.983             16.014             +0.48                -5.36
-9        16.154            16.196            16.231            16.272             16.307             +0.48                -6.34
-8        16.409            16.465            16.508            16.556             16.594             +0.58                -7.48
-7        16.667            16.737            16.787            16.837             16.879             +0.82                -8.70
-6        16.922            16.999            17.053            17.110             17.152             +0.90                -9.99
-5        17.135            17.221            17.276            17.330             17.368             +0.92                -11.32
-4        17.119            17.169            17.205            17.242             17.268             +1.05                -12.73
-3        16.710            16.741            16.770            16.800             16.820             +1.12                -13.95
-2        16.103            16.133            16.158            16.182             16.198             +0.89                -14.82
-1        15.394            15.421            15.442            15.462             15.474             +0.93                -15.24
0         14.608            14.633            14.651            14.666             14.676             +1.09                -15.53
1         13.769            13.787            13.800            13.811             13.817             +0.57                -16.07
2         12.880            12.892            12.902            12.909             12.913             +0.49                -16.95
3         11.957            11.966            11.972            11.976             11.978             +0.45                -14.83
4         11.018            11.021            11.024            11.025             11.025             +0.10                -3.72
========= ================= ================= ================= ================== ================== ==================== ==================
