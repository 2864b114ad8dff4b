.. Written by spuds bias ota1 from cells/ota1.spice

OTA1 operating point
====================

We hold OTA1 at its DC operating point with both inputs at vicm (a unity-gain VCVS from vicm), the CMFB switches in phase 2 and cmc driven by a servo of gain 10000 that holds the output common mode at vcm = 0.7 V.

The reference resistor is res_xhigh_po in series with res_generic_nd, and the level shifts are res_xhigh_po segments. ngspice drops the temperature coefficient of the res_xhigh_po body, so every figure is given in two views:

- kit: the kit as ngspice simulates it.
- card: the res_xhigh_po body replaced by a plain resistor with the model card's tc1 and tc2 about 25 C.

Every deck also carries a lone res_xhigh_po_0p35 (10 um) as a probe. A card run fails unless its probe reads the kit's value times the card's R(T)/R(25 C) within 1 % of the change, so the override is seen to act in each deck. The operating point starts from gmin stepping, and a run with any node of the block more than 100 mV beyond a rail fails.

The supply current runs from 3.95 uA (ss_cold_1v71, card) to 7.34 uA (ff_hot, card). The least saturation margin is 70 mV (xskn, ff_hot_1v71, card).

Currents
--------

============  =======  ====  ========  =========  ===========  ========  ============
condition     vdd (V)  view  ref (uA)  tail (uA)  supply (uA)  vicm (V)  probe (kOhm)
============  =======  ====  ========  =========  ===========  ========  ============
tt            1.8      kit   0.516     3.538      5.387        0.503     73.55
tt            1.8      card  0.517     3.545      5.398        0.503     73.18
ss_cold       1.8      kit   0.422     2.911      4.377        0.420     84.57
ss_cold       1.8      card  0.388     2.683      4.030        0.400     99.89
ff_hot        1.8      kit   0.649     4.444      6.858        0.636     62.49
ff_hot        1.8      card  0.698     4.753      7.342        0.683     49.71
ss_cold_1v71  1.71     kit   0.416     2.865      4.292        0.341     84.57
ss_cold_1v71  1.71     card  0.382     2.640      3.951        0.322     99.89
ff_hot_1v71   1.71     kit   0.644     4.404      6.762        0.554     62.49
ff_hot_1v71   1.71     card  0.692     4.709      7.241        0.601     49.71
============  =======  ====  ========  =========  ===========  ========  ============

Headroom
--------

Margins are \|vds\| - \|vdsat\| in mV, for a pair the worse side. The least column names the device with the smallest margin among those that must saturate, which is every device except the start-up branch and the CMFB switches.

============  =======  ====  ====  ====  ====  ====  ==========
condition     vdd (V)  view  tail  pair  pcas  ncas  least
============  =======  ====  ====  ====  ====  ====  ==========
tt            1.8      kit   178   105   467   446   xinp (105)
tt            1.8      card  178   104   468   446   xinp (104)
ss_cold       1.8      kit   168   94    557   477   xinp (94)
ss_cold       1.8      card  197   109   523   459   xinn (109)
ff_hot        1.8      kit   179   110   359   408   xinp (110)
ff_hot        1.8      card  121   82    433   444   xskn (72)
ss_cold_1v71  1.71     kit   159   90    482   481   xinp (90)
ss_cold_1v71  1.71     card  187   104   450   464   xinp (104)
ff_hot_1v71   1.71     kit   173   107   280   411   xinp (107)
ff_hot_1v71   1.71     card  115   79    352   446   xskn (70)
============  =======  ====  ====  ====  ====  ====  ==========

Devices
-------

Each table gives id in uA, gm/id in 1/V, gm/gds and the saturation margin in mV in both views, with the least margin of each view in bold. The CMFB switches carry no DC current and are left out. The deck logs hold every quantity of every transistor.

tt (tt, 27 C, res/cap nom, 1.8 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.517   0.518    21.3       21.3        157         158          510         510
xrefk   ref_nk       0.516   0.517    23.4       23.4        145         145          687         687
xrefp1  ref_p        0.516   0.517    12.8       12.8        760         760          894         894
xrefp2  ref_p        0.517   0.518    12.8       12.8        847         847          1107        1107
xsup1   start_pull   0.041   0.041    8.5        8.5         799         799          1513        1513
xsup2   start_pull   0.041   0.041    3.9        3.9         0           0            -195        -195
xsus    start_sense  0.041   0.041    17.9       17.9        0           0            -55         -55
xsuk    start_kick   0.000   0.000    30.4       30.4        87          87           167         167
xtail   tail         3.538   3.545    12.8       12.8        186         185          178         178
xinp    pair         1.769   1.773    13.2       13.2        60          60           **105**     **104**
xinn    pair         1.769   1.773    13.2       13.2        60          60           105         104
xpcn    pcas         1.769   1.773    14.4       14.4        126         126          467         468
xpcp    pcas         1.769   1.773    14.4       14.4        126         126          467         468
xncn    ncas         1.769   1.773    21.0       21.0        117         117          446         446
xncp    ncas         1.769   1.773    21.0       21.0        117         117          446         446
xskn    sink         1.769   1.773    20.0       20.0        80          79           122         121
xskp    sink         1.769   1.773    20.0       20.0        80          79           122         121
xrpair  rep_pair     0.256   0.257    15.1       15.1        420         420          858         858
xrsk1   rep_sink     0.256   0.257    21.4       21.4        153         153          442         443
xrpcas  rep_pcas     0.262   0.263    13.8       13.8        131         131          502         502
xrsk2   rep_sink     0.262   0.263    21.3       21.3        163         163          608         609
xncsrc  ncas_src     0.257   0.258    12.8       12.8        726         727          823         824
xsinkb  sink_bias    0.257   0.258    21.4       21.4        157         157          510         510
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ss_cold (ss, -40 C, res/cap high, 1.8 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.423   0.389    25.8       26.0        156         155          586         584
xrefk   ref_nk       0.422   0.388    28.7       28.9        141         141          614         620
xrefp1  ref_p        0.422   0.388    15.6       16.0        646         648          1009        1007
xrefp2  ref_p        0.423   0.389    15.6       16.0        660         663          1067        1074
xsup1   start_pull   0.013   0.014    14.3       14.1        567         569          1639        1637
xsup2   start_pull   0.013   0.014    7.3        7.2         0           0            -105        -106
xsus    start_sense  0.013   0.014    21.0       21.4        0           0            -44         -43
xsuk    start_kick   0.000   0.000    28.0       29.5        12          18           23          31
xtail   tail         2.911   2.683    15.6       16.0        184         225          168         197
xinp    pair         1.456   1.341    16.3       16.7        65          80           **94**      109
xinn    pair         1.456   1.341    16.3       16.7        65          80           94          **109**
xpcn    pcas         1.456   1.341    18.3       18.7        123         120          557         523
xpcp    pcas         1.456   1.341    18.3       18.7        123         120          557         523
xncn    ncas         1.456   1.341    24.6       24.8        126         124          477         459
xncp    ncas         1.456   1.341    24.6       24.8        126         124          477         459
xskn    sink         1.456   1.341    24.1       24.4        85          96           122         142
xskp    sink         1.456   1.341    24.1       24.4        85          96           122         142
xrpair  rep_pair     0.198   0.182    19.1       19.4        565         567          996         994
xrsk1   rep_sink     0.198   0.182    26.0       26.3        143         140          375         355
xrpcas  rep_pcas     0.203   0.185    17.9       18.3        129         127          719         724
xrsk2   rep_sink     0.203   0.185    25.9       26.2        151         148          497         458
xncsrc  ncas_src     0.206   0.190    15.7       16.1        590         588          806         790
xsinkb  sink_bias    0.206   0.190    25.8       26.1        156         155          586         584
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ff_hot (ff, 125 C, res/cap low, 1.8 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.652   0.701    16.6       16.5        147         148          412         414
xrefk   ref_nk       0.649   0.698    17.9       17.9        146         146          802         794
xrefp1  ref_p        0.649   0.698    10.2       10.0        802         795          718         721
xrefp2  ref_p        0.652   0.701    10.2       10.0        1135        1120         1152        1144
xsup1   start_pull   0.102   0.101    5.0        5.0         1168        1169         1291        1296
xsup2   start_pull   0.102   0.101    2.1        2.2         0           0            -351        -348
xsus    start_sense  0.102   0.101    14.5       14.3        0           0            -66         -68
xsuk    start_kick   0.000   0.000    22.8       22.8        116         115          374         363
xtail   tail         4.444   4.753    10.2       10.0        167         88           179         121
xinp    pair         2.222   2.376    10.4       10.2        49          34           **110**     82
xinn    pair         2.222   2.376    10.4       10.2        49          34           110         82
xpcn    pcas         2.222   2.376    11.3       11.0        120         133          359         433
xpcp    pcas         2.222   2.376    11.3       11.0        120         133          359         433
xncn    ncas         2.222   2.376    16.8       16.7        102         106          408         444
xncp    ncas         2.222   2.376    16.8       16.7        102         106          408         444
xskn    sink         2.222   2.376    15.6       15.3        62          37           111         **72**
xskp    sink         2.222   2.376    15.6       15.3        62          37           111         72
xrpair  rep_pair     0.337   0.364    11.8       11.6        270         268          658         661
xrsk1   rep_sink     0.337   0.364    16.6       16.4        160         164          554         599
xrpcas  rep_pcas     0.344   0.372    10.6       10.2        80          73           224         209
xrsk2   rep_sink     0.344   0.372    16.5       16.3        171         176          753         841
xncsrc  ncas_src     0.329   0.354    10.2       10.0        908         928          844         880
xsinkb  sink_bias    0.329   0.354    16.6       16.5        147         148          411         414
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ss_cold_1v71 (ss, -40 C, res/cap high, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.416   0.382    25.8       26.0        156         155          586         583
xrefk   ref_nk       0.416   0.382    28.8       28.9        137         137          525         531
xrefp1  ref_p        0.416   0.382    15.7       16.1        647         648          1008        1007
xrefp2  ref_p        0.416   0.382    15.7       16.1        639         642          979         985
xsup1   start_pull   0.004   0.004    19.4       19.2        497         501          1608        1606
xsup2   start_pull   0.004   0.004    12.3       12.0        1           1            -59         -61
xsus    start_sense  0.004   0.004    21.0       21.3        0           0            -44         -44
xsuk    start_kick   0.000   0.000    35.2       33.3        2           1            -6          -14
xtail   tail         2.865   2.640    15.7       16.0        171         212          159         187
xinp    pair         1.433   1.320    16.4       16.8        62          76           **90**      **104**
xinn    pair         1.433   1.320    16.4       16.8        62          76           90          104
xpcn    pcas         1.433   1.320    18.4       18.7        119         116          482         450
xpcp    pcas         1.433   1.320    18.4       18.7        119         116          482         450
xncn    ncas         1.433   1.320    24.6       24.8        127         125          481         464
xncp    ncas         1.433   1.320    24.6       24.8        127         125          481         464
xskn    sink         1.433   1.320    24.2       24.5        82          94           119         138
xskp    sink         1.433   1.320    24.2       24.5        82          94           119         138
xrpair  rep_pair     0.192   0.176    19.2       19.5        566         568          995         993
xrsk1   rep_sink     0.192   0.176    26.2       26.4        134         130          296         277
xrpcas  rep_pcas     0.197   0.180    18.0       18.4        129         127          715         721
xrsk2   rep_sink     0.197   0.180    26.0       26.3        146         142          425         388
xncsrc  ncas_src     0.203   0.186    15.8       16.2        563         560          722         706
xsinkb  sink_bias    0.203   0.186    25.9       26.1        156         154          586         584
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ff_hot_1v71 (ff, 125 C, res/cap low, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.646   0.694    16.6       16.5        147         148          411         414
xrefk   ref_nk       0.644   0.692    18.0       17.9        143         143          713         705
xrefp1  ref_p        0.644   0.692    10.2       10.0        803         796          718         720
xrefp2  ref_p        0.646   0.694    10.2       10.0        1076        1061         1063        1055
xsup1   start_pull   0.073   0.071    5.8        5.9         1182        1183         1278        1282
xsup2   start_pull   0.073   0.071    2.6        2.6         0           0            -298        -296
xsus    start_sense  0.073   0.071    14.4       14.2        0           0            -69         -72
xsuk    start_kick   0.000   0.000    22.8       22.8        102         99           286         274
xtail   tail         4.404   4.709    10.2       10.0        158         82           173         115
xinp    pair         2.202   2.355    10.4       10.2        47          33           **107**     79
xinn    pair         2.202   2.355    10.4       10.2        47          33           107         79
xpcn    pcas         2.202   2.355    11.3       11.0        101         119          280         352
xpcp    pcas         2.202   2.355    11.3       11.0        101         119          280         352
xncn    ncas         2.202   2.355    16.8       16.7        102         106          411         446
xncp    ncas         2.202   2.355    16.8       16.7        102         106          411         446
xskn    sink         2.202   2.355    15.6       15.4        61          36           109         **70**
xskp    sink         2.202   2.355    15.6       15.4        61          36           109         70
xrpair  rep_pair     0.331   0.357    11.8       11.7        270         268          658         661
xrsk1   rep_sink     0.331   0.357    16.6       16.5        153         158          472         517
xrpcas  rep_pcas     0.338   0.366    10.6       10.2        79          72           222         206
xrsk2   rep_sink     0.338   0.366    16.5       16.4        167         173          677         763
xncsrc  ncas_src     0.326   0.350    10.2       10.0        837         858          758         793
xsinkb  sink_bias    0.326   0.350    16.6       16.5        147         148          411         413
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
