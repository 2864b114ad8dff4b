.. Written by spuds bias ota1 from cells/ota1.spice

OTA1 operating point
====================

We hold OTA1 at its DC operating point with both inputs at vicm (a unity-gain VCVS from vicm), the CMFB switches in phase 2 and cmc driven by a servo of gain 10000 that holds the output common mode at vcm = 0.7 V.

The reference resistor is res_xhigh_po in series with res_generic_nd, and the level shifts are res_xhigh_po segments. ngspice drops the temperature coefficient of the res_xhigh_po body, so every figure is given in two views:

- kit: the kit as ngspice simulates it.
- card: the res_xhigh_po body replaced by a plain resistor with the model card's tc1 and tc2 about 25 C.

Every deck also carries a lone res_xhigh_po_0p35 (10 um) as a probe. A card run fails unless its probe reads the kit's value times the card's R(T)/R(25 C) within 1 % of the change, so the override is seen to act in each deck. The operating point starts from gmin stepping, the kit view from the card view's node voltages, and a run with any node of the block more than 100 mV beyond a rail fails.

The supply current runs from 4.10 uA (ss_cold_1v71, card) to 7.61 uA (ff_hot, card). The least saturation margin is 45 mV (xtail, ff_hot_1v71, card).

Currents
--------

============  =======  ====  ========  =========  ===========  ========  ============
condition     vdd (V)  view  ref (uA)  tail (uA)  supply (uA)  vicm (V)  probe (kOhm)
============  =======  ====  ========  =========  ===========  ========  ============
tt            1.8      kit   0.491     3.819      5.586        0.574     73.55
tt            1.8      card  0.492     3.826      5.596        0.574     73.18
ss_cold       1.8      kit   0.399     3.118      4.507        0.485     84.57
ss_cold       1.8      card  0.367     2.877      4.154        0.469     99.89
ff_hot        1.8      kit   0.622     4.819      7.140        0.714     62.49
ff_hot        1.8      card  0.668     5.117      7.605        0.751     49.71
ss_cold_1v71  1.71     kit   0.395     3.090      4.451        0.402     84.57
ss_cold_1v71  1.71     card  0.364     2.851      4.101        0.387     99.89
ff_hot_1v71   1.71     kit   0.619     4.793      7.067        0.630     62.49
ff_hot_1v71   1.71     card  0.665     5.084      7.525        0.666     49.71
============  =======  ====  ========  =========  ===========  ========  ============

Headroom
--------

Margins are \|vds\| - \|vdsat\| in mV, for a pair the worse side. The least column names the device with the smallest margin among those that must saturate, which is every device except the start-up branch and the CMFB switches.

============  =======  ====  ====  ====  ====  ====  ===========
condition     vdd (V)  view  tail  pair  pcas  ncas  least
============  =======  ====  ====  ====  ====  ====  ===========
tt            1.8      kit   104   123   518   416   xtail (104)
tt            1.8      card  104   123   519   417   xtail (104)
ss_cold       1.8      kit   102   111   605   452   xtail (102)
ss_cold       1.8      card  126   127   574   432   xtail (126)
ff_hot        1.8      kit   97    132   413   375   xtail (97)
ff_hot        1.8      card  49    100   481   416   xtail (49)
ss_cold_1v71  1.71     kit   95    107   526   455   xtail (95)
ss_cold_1v71  1.71     card  119   122   496   435   xtail (119)
ff_hot_1v71   1.71     kit   92    129   331   377   xtail (92)
ff_hot_1v71   1.71     card  45    97    397   417   xtail (45)
============  =======  ====  ====  ====  ====  ====  ===========

Devices
-------

Each table gives id in uA, gm/id in 1/V, gm/gds and the saturation margin in mV in both views, with the least margin of each view in bold. The CMFB switches carry no DC current and are left out. The deck logs hold every quantity of every transistor.

tt (tt, 27 C, res/cap nom, 1.8 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.492   0.493    21.5       21.4        156         157          508         508
xrefk   ref_nk       0.491   0.492    24.8       24.8        138         138          650         650
xrefp1  ref_p        0.491   0.492    12.9       12.9        762         762          893         893
xrefp2  ref_p        0.492   0.493    12.9       12.9        851         851          1112        1111
xsup1   start_pull   0.041   0.041    8.4        8.4         799         799          1511        1511
xsup2   start_pull   0.041   0.041    3.9        3.9         0           0            -196        -196
xsus    start_sense  0.041   0.041    18.1       18.1        0           0            -54         -54
xsuk    start_kick   0.000   0.000    30.4       30.4        89          89           173         173
xtail   tail         3.819   3.826    12.9       12.9        84          83           **104**     **104**
xinp    pair         1.910   1.913    13.0       13.0        72          72           123         123
xinn    pair         1.910   1.913    13.0       13.0        72          72           123         123
xpcn    pcas         1.910   1.913    14.0       14.0        131         131          518         519
xpcp    pcas         1.910   1.913    14.0       14.0        131         131          518         519
xncn    ncas         1.910   1.913    20.9       20.9        113         113          416         417
xncp    ncas         1.910   1.913    20.9       20.9        113         113          416         417
xskn    sink         1.912   1.913    19.8       19.8        95          95           148         148
xskp    sink         1.912   1.913    19.8       19.8        95          95           148         148
xrpair  rep_pair     0.246   0.247    15.2       15.2        421         421          857         857
xrsk1   rep_sink     0.246   0.247    21.4       21.4        157         157          514         515
xrpcas  rep_pcas     0.251   0.252    13.8       13.8        130         130          490         490
xrsk2   rep_sink     0.251   0.252    21.4       21.4        165         165          669         670
xncsrc  ncas_src     0.245   0.245    12.9       12.9        711         712          788         788
xsinkb  sink_bias    0.245   0.245    21.5       21.5        156         156          508         508
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ss_cold (ss, -40 C, res/cap high, 1.8 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.399   0.367    25.9       26.2        155         154          584         582
xrefk   ref_nk       0.399   0.367    31.1       31.2        138         138          584         589
xrefp1  ref_p        0.399   0.367    15.9       16.2        647         648          1007        1006
xrefp2  ref_p        0.399   0.367    15.9       16.2        662         665          1072        1078
xsup1   start_pull   0.014   0.014    14.1       14.0        568         569          1637        1635
xsup2   start_pull   0.014   0.014    7.2        7.1         0           0            -106        -108
xsus    start_sense  0.014   0.014    21.3       21.6        0           0            -43         -42
xsuk    start_kick   0.000   0.000    29.0       30.4        16          22           29          37
xtail   tail         3.118   2.877    15.8       16.2        91          127          **102**     **126**
xinp    pair         1.559   1.439    16.1       16.5        79          95           111         127
xinn    pair         1.559   1.439    16.1       16.5        79          95           111         127
xpcn    pcas         1.559   1.439    18.0       18.3        126         123          605         574
xpcp    pcas         1.559   1.439    18.0       18.3        126         123          605         574
xncn    ncas         1.559   1.439    24.4       24.6        123         121          452         432
xncp    ncas         1.559   1.439    24.4       24.6        123         121          452         432
xskn    sink         1.559   1.439    23.9       24.2        98          108          145         168
xskp    sink         1.559   1.439    23.9       24.2        98          108          145         168
xrpair  rep_pair     0.189   0.174    19.2       19.5        566         568          995         993
xrsk1   rep_sink     0.189   0.174    26.1       26.4        147         145          440         425
xrpcas  rep_pcas     0.193   0.177    18.0       18.3        128         126          708         713
xrsk2   rep_sink     0.193   0.177    26.0       26.3        154         150          554         519
xncsrc  ncas_src     0.195   0.179    16.0       16.3        582         578          776         757
xsinkb  sink_bias    0.195   0.179    26.0       26.2        155         154          585         583
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ff_hot (ff, 125 C, res/cap low, 1.8 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.624   0.671    16.7       16.6        146         147          410         413
xrefk   ref_nk       0.622   0.668    18.9       18.9        136         136          753         745
xrefp1  ref_p        0.622   0.668    10.3       10.1        806         799          716         719
xrefp2  ref_p        0.624   0.671    10.3       10.1        1144        1129         1158        1149
xsup1   start_pull   0.103   0.102    5.0        5.0         1167        1168         1289        1293
xsup2   start_pull   0.103   0.102    2.1        2.2         0           0            -352        -350
xsus    start_sense  0.103   0.102    14.7       14.4        0           0            -64         -66
xsuk    start_kick   0.000   0.000    22.8       22.8        117         116          381         370
xtail   tail         4.819   5.117    10.2       9.9         63          24           **97**      **49**
xinp    pair         2.410   2.559    10.2       10.0        58          42           132         100
xinn    pair         2.410   2.559    10.2       10.0        58          42           132         100
xpcn    pcas         2.410   2.559    10.9       10.7        130         139          413         481
xpcp    pcas         2.410   2.559    10.9       10.7        130         139          413         481
xncn    ncas         2.410   2.559    16.7       16.6        98          103          375         416
xncp    ncas         2.410   2.559    16.7       16.6        98          103          375         416
xskn    sink         2.410   2.559    15.4       15.2        79          52           140         96
xskp    sink         2.410   2.559    15.4       15.2        79          52           140         96
xrpair  rep_pair     0.325   0.351    11.9       11.7        270         269          657         660
xrsk1   rep_sink     0.325   0.351    16.6       16.5        164         167          633         668
xrpcas  rep_pcas     0.332   0.359    10.6       10.2        75          69           212         197
xrsk2   rep_sink     0.332   0.359    16.5       16.4        172         177          819         900
xncsrc  ncas_src     0.315   0.338    10.3       10.1        880         907          803         846
xsinkb  sink_bias    0.315   0.338    16.7       16.6        146         147          409         412
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ss_cold_1v71 (ss, -40 C, res/cap high, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.395   0.363    26.0       26.2        155         154          584         582
xrefk   ref_nk       0.395   0.364    31.1       31.2        133         134          495         501
xrefp1  ref_p        0.395   0.364    15.9       16.3        647         648          1007        1005
xrefp2  ref_p        0.395   0.363    15.9       16.3        641         644          983         989
xsup1   start_pull   0.004   0.004    19.3       19.1        500         504          1607        1605
xsup2   start_pull   0.004   0.004    12.1       11.9        1           1            -60         -62
xsus    start_sense  0.004   0.004    21.2       21.5        0           0            -44         -43
xsuk    start_kick   0.000   0.000    34.2       31.4        2           1            -11         -19
xtail   tail         3.090   2.851    15.8       16.2        82          117          **95**      **119**
xinp    pair         1.545   1.426    16.1       16.5        76          91           107         122
xinn    pair         1.545   1.426    16.1       16.5        76          91           107         122
xpcn    pcas         1.545   1.426    18.0       18.3        123         120          526         496
xpcp    pcas         1.545   1.426    18.0       18.3        123         120          526         496
xncn    ncas         1.545   1.426    24.4       24.6        124         122          455         435
xncp    ncas         1.545   1.426    24.4       24.6        124         122          455         435
xskn    sink         1.545   1.426    23.9       24.2        97          107          143         165
xskp    sink         1.545   1.426    23.9       24.2        97          107          143         165
xrpair  rep_pair     0.185   0.169    19.3       19.6        567         569          994         992
xrsk1   rep_sink     0.185   0.169    26.2       26.5        140         138          357         343
xrpcas  rep_pcas     0.189   0.172    18.0       18.4        128         126          705         710
xrsk2   rep_sink     0.189   0.172    26.1       26.4        149         146          477         444
xncsrc  ncas_src     0.193   0.177    16.0       16.4        553         548          690         671
xsinkb  sink_bias    0.193   0.177    26.0       26.2        155         153          585         582
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ff_hot_1v71 (ff, 125 C, res/cap low, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.621   0.667    16.7       16.6        146         147          410         413
xrefk   ref_nk       0.619   0.665    18.9       18.9        133         133          664         657
xrefp1  ref_p        0.619   0.665    10.3       10.1        806         800          716         719
xrefp2  ref_p        0.621   0.667    10.3       10.1        1084        1069         1068        1060
xsup1   start_pull   0.073   0.072    5.8        5.9         1182        1182         1276        1280
xsup2   start_pull   0.073   0.072    2.6        2.6         0           0            -300        -297
xsus    start_sense  0.073   0.072    14.6       14.3        0           0            -68         -70
xsuk    start_kick   0.000   0.000    22.8       22.8        103         101          292         281
xtail   tail         4.793   5.084    10.2       9.9         58          22           **92**      **45**
xinp    pair         2.396   2.542    10.3       10.0        57          41           129         97
xinn    pair         2.396   2.542    10.3       10.0        57          41           129         97
xpcn    pcas         2.396   2.542    10.9       10.7        115         128          331         397
xpcp    pcas         2.396   2.542    10.9       10.7        115         128          331         397
xncn    ncas         2.396   2.542    16.7       16.6        98          103          377         417
xncp    ncas         2.396   2.542    16.7       16.6        98          103          377         417
xskn    sink         2.396   2.542    15.4       15.2        78          52           139         95
xskp    sink         2.396   2.542    15.4       15.2        78          52           139         95
xrpair  rep_pair     0.321   0.346    11.9       11.7        271         269          656         659
xrsk1   rep_sink     0.321   0.346    16.6       16.5        158         162          548         583
xrpcas  rep_pcas     0.327   0.354    10.6       10.3        75          68           210         196
xrsk2   rep_sink     0.327   0.354    16.6       16.4        169         174          739         818
xncsrc  ncas_src     0.313   0.336    10.3       10.1        805         833          716         758
xsinkb  sink_bias    0.313   0.336    16.7       16.6        146         147          409         412
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
