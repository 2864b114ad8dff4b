.. Written by spuds bias ota1 from cells/ota1.spice

OTA1 operating point
====================

We hold OTA1 at its DC operating point with both inputs at vicm (a unity-gain VCVS from vicm), the CMFB switches in phase 2 and cmc driven by a servo of gain 10000, bounded by the rails, that holds the outputs where the switched-capacitor CMFB rests: their mean less cmc equals vcm less vbcm (vcm = 0.66 V), the charge balance of Cr and Cc. The charge that the CMFB switches inject is not counted.

The reference resistor is res_xhigh_po in series with res_generic_nd, and the level shifts are res_xhigh_po segments. ngspice drops the temperature coefficient of the res_xhigh_po body, so every figure is given in two views:

- kit: the kit as ngspice simulates it.
- card: the res_xhigh_po body replaced by a plain resistor with the model card's tc1 and tc2 about 25 C.

Every deck also carries a lone res_xhigh_po_0p35 (10 um) as a probe. A card run fails unless its probe reads the kit's value times the card's R(T)/R(25 C) within 1 % of the change, so the override is seen to act in each deck. The operating point starts from gmin stepping, the kit view from the card view's node voltages, and a run with any node of the block more than 100 mV beyond a rail fails.

The supply current runs from 3.75 uA (fs_cold_lv, card) to 8.82 uA (ss_hot_lv_low, card). The least saturation margin is 38 mV (xtail, fs_hot_lv, card).

The conditions are the specification's corners, then the crossings of its ranges: those that CI runs (signoff/ota1.toml) and those of the crossing study (signoff/ota1_crossings.toml).

Currents
--------

The outputs column gives their common mode, where the switched-capacitor CMFB rests.

==============  =======  ====  ========  =========  ===========  ========  ===========  ============
condition       vdd (V)  view  ref (uA)  tail (uA)  supply (uA)  vicm (V)  outputs (V)  probe (kOhm)
==============  =======  ====  ========  =========  ===========  ========  ===========  ============
tt              1.8      kit   0.491     3.819      5.586        0.574     0.660        73.55
tt              1.8      card  0.492     3.826      5.597        0.574     0.660        73.18
ss_cold         1.8      kit   0.399     3.118      4.508        0.485     0.660        84.57
ss_cold         1.8      card  0.367     2.877      4.154        0.469     0.660        99.89
ff_hot          1.8      kit   0.622     4.819      7.140        0.714     0.660        62.49
ff_hot          1.8      card  0.668     5.117      7.605        0.751     0.660        49.71
ss_hot_lv       1.71     kit   0.561     4.427      6.432        0.550     0.659        84.53
ss_hot_lv       1.71     card  0.621     4.853      7.072        0.593     0.659        64.71
ss_hot_lv_low   1.71     kit   0.719     5.642      8.195        0.548     0.659        62.49
ss_hot_lv_low   1.71     card  0.782     6.047      8.821        0.584     0.659        49.71
fs_hot_lv       1.71     kit   0.679     5.105      7.556        0.644     0.651        62.49
fs_hot_lv       1.71     card  0.734     5.439      8.086        0.680     0.651        49.71
ff_hot_lv       1.71     kit   0.619     4.793      7.067        0.630     0.660        62.49
ff_hot_lv       1.71     card  0.665     5.084      7.525        0.666     0.660        49.71
ff_hot_lv_high  1.71     kit   0.486     3.778      5.585        0.630     0.660        84.53
ff_hot_lv_high  1.71     card  0.531     4.091      6.060        0.673     0.660        64.71
sf_hot_lv       1.71     kit   0.662     5.356      7.742        0.533     0.668        62.49
sf_hot_lv       1.71     card  0.715     5.719      8.297        0.570     0.668        49.71
sf_hot_lv_high  1.71     kit   0.518     4.219      6.102        0.533     0.668        84.53
sf_hot_lv_high  1.71     card  0.570     4.600      6.668        0.577     0.668        64.71
fs_hot_lv_high  1.71     kit   0.531     4.006      5.944        0.646     0.652        84.53
fs_hot_lv_high  1.71     card  0.584     4.366      6.493        0.688     0.651        64.71
ss_cold_lv      1.71     kit   0.395     3.090      4.451        0.402     0.660        84.57
ss_cold_lv      1.71     card  0.364     2.851      4.102        0.387     0.660        99.89
ss_cold_lv_low  1.71     kit   0.514     3.992      5.758        0.398     0.660        62.51
ss_cold_lv_low  1.71     card  0.478     3.734      5.376        0.384     0.660        72.62
sf_cold_lv      1.71     kit   0.361     2.975      4.237        0.370     0.670        84.57
sf_cold_lv      1.71     card  0.334     2.758      3.923        0.353     0.670        99.89
sf_cold_lv_low  1.71     kit   0.468     3.823      5.456        0.367     0.669        62.51
sf_cold_lv_low  1.71     card  0.437     3.590      5.115        0.352     0.669        72.62
fs_cold_lv      1.71     kit   0.377     2.740      4.059        0.481     0.652        84.57
fs_cold_lv      1.71     card  0.348     2.537      3.755        0.466     0.652        99.89
fs_cold_lv_low  1.71     kit   0.488     3.544      5.247        0.478     0.652        62.51
fs_cold_lv_low  1.71     card  0.456     3.326      4.916        0.464     0.652        72.62
ff_cold_hv      1.89     kit   0.447     3.419      5.053        0.618     0.661        62.51
ff_cold_hv      1.89     card  0.419     3.220      4.756        0.602     0.661        72.62
ff_hot_hv       1.89     kit   0.624     4.845      7.218        0.799     0.660        62.49
ff_hot_hv       1.89     card  0.671     5.149      7.690        0.837     0.660        49.71
==============  =======  ====  ========  =========  ===========  ========  ===========  ============

Headroom
--------

Margins are \|vds\| - \|vdsat\| in mV, for a pair the worse side. The least column names the device with the smallest margin among those that must saturate, which is every device except the start-up branch and the CMFB switches.

==============  =======  ====  ====  ====  ====  ====  ===========
condition       vdd (V)  view  tail  pair  pcas  ncas  least
==============  =======  ====  ====  ====  ====  ====  ===========
tt              1.8      kit   104   124   558   370   xtail (104)
tt              1.8      card  104   123   559   370   xtail (104)
ss_cold         1.8      kit   102   111   645   408   xtail (102)
ss_cold         1.8      card  126   127   614   391   xtail (126)
ff_hot          1.8      kit   97    132   453   324   xtail (97)
ff_hot          1.8      card  49    100   521   357   xtail (49)
ss_hot_lv       1.71     kit   132   152   307   278   xtail (132)
ss_hot_lv       1.71     card  73    113   387   319   xtail (73)
ss_hot_lv_low   1.71     kit   92    127   325   286   xtail (92)
ss_hot_lv_low   1.71     card  42    94    392   319   xtail (42)
fs_hot_lv       1.71     kit   86    134   348   278   xtail (86)
fs_hot_lv       1.71     card  38    102   414   313   xtail (38)
ff_hot_lv       1.71     kit   92    129   371   326   xtail (92)
ff_hot_lv       1.71     card  45    98    438   358   xtail (45)
ff_hot_lv_high  1.71     kit   128   152   352   317   xtail (128)
ff_hot_lv_high  1.71     card  72    115   432   356   xtail (72)
sf_hot_lv       1.71     kit   102   125   342   332   xtail (102)
sf_hot_lv       1.71     card  53    92    410   363   xtail (53)
sf_hot_lv_high  1.71     kit   140   149   321   325   xtail (140)
sf_hot_lv_high  1.71     card  82    111   403   363   xtail (82)
fs_hot_lv_high  1.71     kit   123   158   331   268   xtail (123)
fs_hot_lv_high  1.71     card  66    120   410   311   xtail (66)
ss_cold_lv      1.71     kit   95    107   565   410   xtail (95)
ss_cold_lv      1.71     card  119   122   536   394   xtail (119)
ss_cold_lv_low  1.71     kit   72    92    573   414   xtail (72)
ss_cold_lv_low  1.71     card  94    106   546   400   xtail (94)
sf_cold_lv      1.71     kit   106   106   565   452   xinp (106)
sf_cold_lv      1.71     card  130   122   534   437   xinp (122)
sf_cold_lv_low  1.71     kit   83    91    576   455   xtail (83)
sf_cold_lv_low  1.71     card  105   105   547   442   xtail (105)
fs_cold_lv      1.71     kit   89    115   578   389   xtail (89)
fs_cold_lv      1.71     card  113   131   548   371   xtail (113)
fs_cold_lv_low  1.71     kit   67    100   586   396   xtail (67)
fs_cold_lv_low  1.71     card  88    115   558   380   xtail (88)
ff_cold_hv      1.89     kit   86    105   755   435   xtail (86)
ff_cold_hv      1.89     card  109   120   725   420   xtail (109)
ff_hot_hv       1.89     kit   101   135   535   323   xtail (101)
ff_hot_hv       1.89     card  53    102   604   356   xtail (53)
==============  =======  ====  ====  ====  ====  ====  ===========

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
xinp    pair         1.910   1.913    13.0       13.0        73          72           124         123
xinn    pair         1.910   1.913    13.0       13.0        73          72           124         123
xpcn    pcas         1.910   1.913    14.0       14.0        133         133          558         559
xpcp    pcas         1.910   1.913    14.0       14.0        133         133          558         559
xncn    ncas         1.910   1.913    21.1       21.1        113         113          370         370
xncp    ncas         1.910   1.913    21.1       21.1        113         113          370         370
xskn    sink         1.910   1.913    19.8       19.8        139         139          151         150
xskp    sink         1.910   1.913    19.8       19.8        139         139          151         150
xrpair  rep_pair     0.246   0.247    15.2       15.2        421         421          857         857
xrsk1   rep_sink     0.246   0.247    21.4       21.4        157         157          514         515
xrpcas  rep_pcas     0.251   0.252    13.8       13.8        130         130          490         490
xrsk2   rep_sink     0.251   0.252    21.4       21.4        165         165          669         670
xncsrc  ncas_src     0.245   0.245    12.9       12.9        728         728          820         821
xsinkb  sink_bias    0.245   0.245    19.7       19.7        253         253          514         514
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
xpcn    pcas         1.559   1.439    17.9       18.3        127         124          645         614
xpcp    pcas         1.559   1.439    17.9       18.3        127         124          645         614
xncn    ncas         1.559   1.439    24.4       24.6        117         115          408         391
xncp    ncas         1.559   1.439    24.4       24.6        117         115          408         391
xskn    sink         1.559   1.439    24.1       24.4        142         157          147         166
xskp    sink         1.559   1.439    24.1       24.4        142         157          147         166
xrpair  rep_pair     0.189   0.174    19.2       19.5        566         568          995         993
xrsk1   rep_sink     0.189   0.174    26.1       26.4        147         145          440         425
xrpcas  rep_pcas     0.193   0.177    18.0       18.3        128         126          708         713
xrsk2   rep_sink     0.193   0.177    26.0       26.3        154         150          554         519
xncsrc  ncas_src     0.195   0.179    16.0       16.3        594         591          812         797
xsinkb  sink_bias    0.195   0.179    24.0       24.3        246         243          587         585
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
xinp    pair         2.410   2.559    10.2       10.0        58          43           132         100
xinn    pair         2.410   2.559    10.2       10.0        58          43           132         100
xpcn    pcas         2.410   2.559    10.9       10.7        135         142          453         521
xpcp    pcas         2.410   2.559    10.9       10.7        135         142          453         521
xncn    ncas         2.410   2.559    17.2       17.0        99          105          324         357
xncp    ncas         2.410   2.559    17.2       17.0        99          105          324         357
xskn    sink         2.410   2.559    15.4       15.2        116         81           144         108
xskp    sink         2.410   2.559    15.4       15.2        116         81           144         108
xrpair  rep_pair     0.325   0.351    11.9       11.7        270         269          657         660
xrsk1   rep_sink     0.325   0.351    16.6       16.5        164         167          633         668
xrpcas  rep_pcas     0.332   0.359    10.6       10.2        75          69           212         197
xrsk2   rep_sink     0.332   0.359    16.5       16.4        172         177          819         900
xncsrc  ncas_src     0.315   0.338    10.3       10.1        901         919          828         862
xsinkb  sink_bias    0.315   0.338    15.3       15.1        240         242          421         423
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ss_hot_lv (ss, 125 C, res/cap high, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.565   0.625    16.7       16.6        149         151          440         443
xrefk   ref_nk       0.561   0.621    18.9       18.9        133         132          640         629
xrefp1  ref_p        0.561   0.621    10.0       9.7         439         435          733         737
xrefp2  ref_p        0.565   0.625    10.0       9.7         528         520          1033        1020
xsup1   start_pull   0.047   0.045    6.5        6.6         566         566          1338        1343
xsup2   start_pull   0.047   0.045    3.0        3.0         0           0            -252        -248
xsus    start_sense  0.047   0.045    14.7       14.4        0           0            -70         -72
xsuk    start_kick   0.000   0.000    22.8       22.8        93          90           240         224
xtail   tail         4.427   4.853    9.9        9.6         88          38           **132**     **73**
xinp    pair         2.213   2.427    10.1       9.8         74          53           152         113
xinn    pair         2.213   2.427    10.1       9.8         74          53           152         113
xpcn    pcas         2.213   2.427    11.8       11.4        101         116          307         387
xpcp    pcas         2.213   2.427    11.8       11.4        101         116          307         387
xncn    ncas         2.213   2.427    17.2       17.0        92          99           278         319
xncp    ncas         2.213   2.427    17.2       17.0        92          99           278         319
xskn    sink         2.213   2.427    15.5       15.2        154         117          191         145
xskp    sink         2.213   2.427    15.5       15.2        154         117          191         145
xrpair  rep_pair     0.278   0.309    11.8       11.6        301         299          684         689
xrsk1   rep_sink     0.278   0.309    16.8       16.6        151         156          470         511
xrpcas  rep_pcas     0.278   0.311    11.8       11.4        120         119          425         409
xrsk2   rep_sink     0.278   0.311    16.8       16.6        151         160          463         557
xncsrc  ncas_src     0.277   0.307    10.0       9.7         408         418          649         689
xsinkb  sink_bias    0.277   0.307    15.4       15.2        245         248          452         455
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ss_hot_lv_low (ss, 125 C, res/cap low, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.723   0.786    16.4       16.2        154         155          449         452
xrefk   ref_nk       0.719   0.782    18.8       18.8        132         132          612         602
xrefp1  ref_p        0.719   0.782    9.3        9.0         428         424          742         745
xrefp2  ref_p        0.723   0.786    9.3        9.0         508         499          1001        990
xsup1   start_pull   0.043   0.042    6.7        6.7         566         566          1351        1355
xsup2   start_pull   0.043   0.042    3.1        3.1         0           0            -243        -241
xsus    start_sense  0.043   0.042    14.0       13.7        0           0            -76         -78
xsuk    start_kick   0.000   0.000    22.8       22.8        84          80           199         185
xtail   tail         5.642   6.047    9.2        8.8         51          20           **92**      **42**
xinp    pair         2.821   3.024    9.5        9.2         58          41           127         94
xinn    pair         2.821   3.024    9.5        9.2         58          41           127         94
xpcn    pcas         2.821   3.024    11.0       10.7        105         118          325         392
xpcp    pcas         2.821   3.024    11.0       10.7        105         118          325         392
xncn    ncas         2.821   3.024    16.7       16.6        93          99           286         319
xncp    ncas         2.821   3.024    16.7       16.6        93          99           286         319
xskn    sink         2.821   3.024    14.8       14.6        137         102          169         130
xskp    sink         2.821   3.024    14.8       14.6        137         102          169         130
xrpair  rep_pair     0.356   0.388    11.3       11.1        296         293          694         698
xrsk1   rep_sink     0.356   0.388    16.4       16.2        155         159          463         496
xrpcas  rep_pcas     0.356   0.390    11.0       10.7        121         120          426         412
xrsk2   rep_sink     0.356   0.390    16.4       16.2        156         164          475         554
xncsrc  ncas_src     0.355   0.386    9.3        9.1         388         396          634         667
xsinkb  sink_bias    0.355   0.386    14.8       14.6        252         254          459         461
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

fs_hot_lv (fs, 125 C, res/cap low, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.682   0.737    16.5       16.4        153         155          459         461
xrefk   ref_nk       0.679   0.734    18.9       18.8        134         134          678         670
xrefp1  ref_p        0.679   0.734    9.8        9.6         549         544          687         690
xrefp2  ref_p        0.682   0.737    9.8        9.6         701         691          1005        995
xsup1   start_pull   0.063   0.061    6.0        6.0         791         791          1296        1301
xsup2   start_pull   0.063   0.061    2.7        2.7         0           0            -284        -281
xsus    start_sense  0.063   0.061    14.4       14.1        0           0            -71         -73
xsuk    start_kick   0.000   0.000    22.8       22.9        97          94           258         245
xtail   tail         5.105   5.439    9.8        9.4         50          19           **86**      **38**
xinp    pair         2.552   2.720    9.9        9.7         62          45           134         102
xinn    pair         2.552   2.720    9.9        9.7         62          45           134         102
xpcn    pcas         2.552   2.720    10.4       10.1        115         127          348         414
xpcp    pcas         2.552   2.720    10.4       10.1        115         127          348         414
xncn    ncas         2.552   2.720    17.0       16.9        91          98           278         313
xncp    ncas         2.552   2.720    17.0       16.9        91          98           278         313
xskn    sink         2.552   2.720    15.2       15.0        143         109          177         137
xskp    sink         2.552   2.720    15.2       15.0        143         109          177         137
xrpair  rep_pair     0.334   0.362    11.6       11.5        269         267          623         627
xrsk1   rep_sink     0.334   0.362    16.5       16.4        161         165          561         595
xrpcas  rep_pcas     0.340   0.370    10.1       9.7         52          46           162         148
xrsk2   rep_sink     0.340   0.370    16.4       16.3        171         176          752         829
xncsrc  ncas_src     0.353   0.382    9.7        9.5         514         528          633         669
xsinkb  sink_bias    0.353   0.382    14.9       14.7        252         254          471         473
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ff_hot_lv (ff, 125 C, res/cap low, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
xtail   tail         4.793   5.084    10.2       9.9         59          22           **92**      **45**
xinp    pair         2.396   2.542    10.3       10.0        57          41           129         98
xinn    pair         2.396   2.542    10.3       10.0        57          41           129         98
xpcn    pcas         2.396   2.542    11.0       10.7        123         134          371         438
xpcp    pcas         2.396   2.542    11.0       10.7        123         134          371         438
xncn    ncas         2.396   2.542    17.2       17.0        99          105          326         358
xncp    ncas         2.396   2.542    17.2       17.0        99          105          326         358
xskn    sink         2.396   2.542    15.4       15.2        115         80           143         107
xskp    sink         2.396   2.542    15.4       15.2        115         80           143         107
xrpair  rep_pair     0.321   0.346    11.9       11.7        271         269          656         659
xrsk1   rep_sink     0.321   0.346    16.6       16.5        158         162          548         583
xrpcas  rep_pcas     0.327   0.354    10.6       10.3        75          68           210         196
xrsk2   rep_sink     0.327   0.354    16.6       16.4        169         174          739         818
xncsrc  ncas_src     0.313   0.337    10.3       10.1        827         847          740         774
xsinkb  sink_bias    0.313   0.337    15.3       15.1        240         242          420         422
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ff_hot_lv_high (ff, 125 C, res/cap high, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.488   0.533    17.0       16.9        141         143          401         404
xrefk   ref_nk       0.486   0.531    19.0       19.0        134         133          689         680
xrefp1  ref_p        0.486   0.531    10.9       10.7        824         818          707         710
xrefp2  ref_p        0.488   0.533    10.9       10.7        1128        1113         1096        1086
xsup1   start_pull   0.078   0.076    5.7        5.7         1179        1180         1261        1267
xsup2   start_pull   0.078   0.076    2.5        2.5         0           0            -308        -305
xsus    start_sense  0.078   0.076    15.3       15.0        0           0            -61         -64
xsuk    start_kick   0.000   0.000    22.7       22.7        109         107          329         316
xtail   tail         3.778   4.091    10.9       10.6        103         41           **128**     **72**
xinp    pair         1.889   2.046    10.9       10.6        72          52           152         115
xinn    pair         1.889   2.046    10.9       10.6        72          52           152         115
xpcn    pcas         1.889   2.046    11.7       11.3        118         132          352         432
xpcp    pcas         1.889   2.046    11.7       11.3        118         132          352         432
xncn    ncas         1.889   2.046    17.6       17.4        98          104          317         356
xncp    ncas         1.889   2.046    17.6       17.4        98          104          317         356
xskn    sink         1.889   2.046    15.9       15.7        134         94           165         121
xskp    sink         1.889   2.046    15.9       15.7        134         94           165         121
xrpair  rep_pair     0.253   0.277    12.3       12.2        274         273          646         650
xrsk1   rep_sink     0.253   0.277    16.9       16.8        154         158          553         595
xrpcas  rep_pcas     0.257   0.284    11.4       11.0        76          68           210         193
xrsk2   rep_sink     0.257   0.284    16.9       16.7        163         169          725         820
xncsrc  ncas_src     0.246   0.269    10.9       10.7        862         888          751         791
xsinkb  sink_bias    0.246   0.269    15.8       15.6        233         235          413         416
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

sf_hot_lv (sf, 125 C, res/cap low, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.665   0.718    16.6       16.4        146         148          401         403
xrefk   ref_nk       0.662   0.715    18.9       18.8        131         131          599         590
xrefp1  ref_p        0.662   0.715    9.8        9.6         595         590          772         774
xrefp2  ref_p        0.665   0.718    9.8        9.6         726         716          1065        1055
xsup1   start_pull   0.052   0.051    6.5        6.5         790         790          1331        1335
xsup2   start_pull   0.052   0.051    2.9        3.0         0           0            -260        -257
xsus    start_sense  0.052   0.051    14.1       13.9        0           0            -74         -76
xsuk    start_kick   0.000   0.000    22.7       22.7        91          88           234         221
xtail   tail         5.356   5.719    9.7        9.4         64          26           **102**     **53**
xinp    pair         2.678   2.860    9.8        9.6         56          40           125         92
xinn    pair         2.678   2.860    9.8        9.6         56          40           125         92
xpcn    pcas         2.678   2.860    11.5       11.2        112         124          342         410
xpcp    pcas         2.678   2.860    11.5       11.2        112         124          342         410
xncn    ncas         2.678   2.860    16.9       16.8        101         106          332         363
xncp    ncas         2.678   2.860    16.9       16.8        101         106          332         363
xskn    sink         2.678   2.860    15.0       14.8        109         73           137         101
xskp    sink         2.678   2.860    15.0       14.8        109         73           137         101
xrpair  rep_pair     0.345   0.374    11.6       11.4        301         299          727         730
xrsk1   rep_sink     0.345   0.374    16.5       16.4        152         157          449         484
xrpcas  rep_pcas     0.345   0.376    11.4       11.1        130         129          467         453
xrsk2   rep_sink     0.345   0.376    16.5       16.3        154         162          463         543
xncsrc  ncas_src     0.317   0.343    10.0       9.7         582         592          740         771
xsinkb  sink_bias    0.317   0.343    15.2       15.0        239         241          408         411
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

sf_hot_lv_high (sf, 125 C, res/cap high, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.520   0.572    16.9       16.8        141         143          391         395
xrefk   ref_nk       0.518   0.570    19.0       18.9        132         131          625         615
xrefp1  ref_p        0.518   0.570    10.5       10.2        607         603          762         766
xrefp2  ref_p        0.520   0.572    10.5       10.2        752         743          1094        1083
xsup1   start_pull   0.055   0.054    6.3        6.3         789         789          1317        1323
xsup2   start_pull   0.055   0.054    2.8        2.9         0           0            -268        -265
xsus    start_sense  0.055   0.054    14.8       14.5        0           0            -68         -70
xsuk    start_kick   0.000   0.000    22.7       22.7        99          96           272         258
xtail   tail         4.219   4.600    10.4       10.0        106         47           **140**     **82**
xinp    pair         2.109   2.300    10.5       10.2        72          51           149         111
xinn    pair         2.109   2.300    10.5       10.2        72          51           149         111
xpcn    pcas         2.109   2.300    12.2       11.9        107         122          321         403
xpcp    pcas         2.109   2.300    12.2       11.9        107         122          321         403
xncn    ncas         2.109   2.300    17.3       17.2        100         106          325         363
xncp    ncas         2.109   2.300    17.3       17.2        100         106          325         363
xskn    sink         2.109   2.300    15.6       15.4        128         88           157         115
xskp    sink         2.109   2.300    15.6       15.4        128         88           157         115
xrpair  rep_pair     0.271   0.299    12.1       11.9        305         304          717         721
xrsk1   rep_sink     0.271   0.299    16.8       16.7        149         154          455         497
xrpcas  rep_pcas     0.271   0.301    12.1       11.7        127         127          467         450
xrsk2   rep_sink     0.271   0.301    16.8       16.7        148         157          448         545
xncsrc  ncas_src     0.248   0.273    10.6       10.4        605         619          754         792
xsinkb  sink_bias    0.248   0.273    15.8       15.6        232         235          401         404
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

fs_hot_lv_high (fs, 125 C, res/cap high, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.534   0.588    16.9       16.7        148         150          449         453
xrefk   ref_nk       0.531   0.584    19.0       18.9        135         135          704         694
xrefp1  ref_p        0.531   0.584    10.4       10.2        561         557          678         682
xrefp2  ref_p        0.534   0.588    10.4       10.2        729         719          1035        1023
xsup1   start_pull   0.067   0.065    5.8        5.9         789         790          1282        1288
xsup2   start_pull   0.067   0.065    2.6        2.6         0           0            -292        -289
xsus    start_sense  0.067   0.065    15.1       14.8        0           0            -64         -66
xsuk    start_kick   0.000   0.000    22.8       22.8        104         102          297         282
xtail   tail         4.006   4.366    10.5       10.2        89          35           **123**     **66**
xinp    pair         2.003   2.183    10.6       10.3        77          57           158         120
xinn    pair         2.003   2.183    10.6       10.3        77          57           158         120
xpcn    pcas         2.003   2.183    11.2       10.8        111         126          331         410
xpcp    pcas         2.003   2.183    11.2       10.8        111         126          331         410
xncn    ncas         2.003   2.183    17.5       17.3        89          97           268         311
xncp    ncas         2.003   2.183    17.5       17.3        89          97           268         311
xskn    sink         2.003   2.183    15.7       15.5        160         124          200         153
xskp    sink         2.003   2.183    15.7       15.5        160         124          200         153
xrpair  rep_pair     0.262   0.289    12.1       11.9        273         272          613         617
xrsk1   rep_sink     0.262   0.289    16.9       16.7        156         161          568         609
xrpcas  rep_pcas     0.267   0.296    10.9       10.4        54          46           161         145
xrsk2   rep_sink     0.267   0.296    16.8       16.6        165         171          740         834
xncsrc  ncas_src     0.277   0.305    10.3       10.1        538         557          643         687
xsinkb  sink_bias    0.277   0.305    15.5       15.3        245         248          464         467
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ss_cold_lv (ss, -40 C, res/cap high, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
xpcn    pcas         1.545   1.426    18.0       18.3        125         122          565         536
xpcp    pcas         1.545   1.426    18.0       18.3        125         122          565         536
xncn    ncas         1.545   1.426    24.4       24.6        117         115          410         394
xncp    ncas         1.545   1.426    24.4       24.6        117         115          410         394
xskn    sink         1.545   1.426    24.1       24.4        140         155          145         163
xskp    sink         1.545   1.426    24.1       24.4        140         155          145         163
xrpair  rep_pair     0.185   0.169    19.3       19.6        567         569          994         992
xrsk1   rep_sink     0.185   0.169    26.2       26.5        140         138          357         343
xrpcas  rep_pcas     0.189   0.172    18.0       18.4        128         126          705         710
xrsk2   rep_sink     0.189   0.172    26.1       26.4        149         146          477         444
xncsrc  ncas_src     0.193   0.177    16.0       16.4        565         563          725         711
xsinkb  sink_bias    0.193   0.177    24.0       24.3        245         243          587         585
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ss_cold_lv_low (ss, -40 C, res/cap low, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.513   0.478    25.2       25.4        160         159          591         589
xrefk   ref_nk       0.514   0.478    30.7       30.9        132         132          476         482
xrefp1  ref_p        0.514   0.478    14.8       15.1        641         643          1013        1012
xrefp2  ref_p        0.513   0.478    14.8       15.1        627         632          961         967
xsup1   start_pull   0.004   0.004    19.8       19.7        486         490          1612        1611
xsup2   start_pull   0.004   0.004    12.9       12.7        1           1            -56         -57
xsus    start_sense  0.004   0.004    20.2       20.5        0           0            -47         -46
xsuk    start_kick   0.000   0.000    37.4       36.8        9           6            16          9
xtail   tail         3.992   3.734    14.6       15.0        51          77           **72**      **94**
xinp    pair         1.996   1.867    14.8       15.2        59          72           92          106
xinn    pair         1.996   1.867    14.8       15.2        59          72           92          106
xpcn    pcas         1.996   1.867    17.0       17.4        129         127          573         546
xpcp    pcas         1.996   1.867    17.0       17.4        129         127          573         546
xncn    ncas         1.996   1.867    23.8       24.0        119         117          414         400
xncp    ncas         1.996   1.867    23.8       24.0        119         117          414         400
xskn    sink         1.996   1.867    23.1       23.4        128         144          132         149
xskp    sink         1.996   1.867    23.1       23.4        128         144          132         149
xrpair  rep_pair     0.240   0.223    18.4       18.7        558         561          1001        999
xrsk1   rep_sink     0.240   0.223    25.5       25.7        143         141          350         337
xrpcas  rep_pcas     0.245   0.227    17.1       17.4        133         131          708         713
xrsk2   rep_sink     0.245   0.227    25.4       25.6        153         150          479         448
xncsrc  ncas_src     0.251   0.233    14.9       15.2        550         548          712         700
xsinkb  sink_bias    0.251   0.233    23.0       23.3        253         251          593         591
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

sf_cold_lv (sf, -40 C, res/cap high, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.361   0.333    26.3       26.5        151         150          537         535
xrefk   ref_nk       0.361   0.334    31.3       31.4        132         132          464         469
xrefp1  ref_p        0.361   0.334    16.8       17.2        925         925          1049        1047
xrefp2  ref_p        0.361   0.333    16.8       17.2        922         924          1038        1044
xsup1   start_pull   0.004   0.004    20.2       20.1        645         651          1617        1615
xsup2   start_pull   0.004   0.004    13.6       13.3        1           1            -52         -54
xsus    start_sense  0.004   0.004    21.1       21.4        0           0            -44         -44
xsuk    start_kick   0.000   0.000    38.8       37.9        0           0            -25         -33
xtail   tail         2.975   2.758    16.6       16.9        104         146          106         130
xinp    pair         1.487   1.379    16.6       16.9        73          88           **106**     **122**
xinn    pair         1.487   1.379    16.6       16.9        73          88           106         122
xpcn    pcas         1.487   1.379    18.6       18.9        124         121          565         534
xpcp    pcas         1.487   1.379    18.6       18.9        124         121          565         534
xncn    ncas         1.487   1.379    24.5       24.7        121         119          452         437
xncp    ncas         1.487   1.379    24.5       24.7        121         119          452         437
xskn    sink         1.487   1.379    24.4       24.7        110         127          115         131
xskp    sink         1.487   1.379    24.4       24.7        110         127          115         131
xrpair  rep_pair     0.183   0.168    19.6       19.8        566         568          1033        1031
xrsk1   rep_sink     0.183   0.168    26.4       26.6        136         133          325         310
xrpcas  rep_pcas     0.187   0.171    18.5       18.8        129         127          756         761
xrsk2   rep_sink     0.187   0.171    26.3       26.5        146         142          438         402
xncsrc  ncas_src     0.167   0.154    17.1       17.5        830         825          820         807
xsinkb  sink_bias    0.167   0.154    24.7       25.0        237         234          537         535
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

sf_cold_lv_low (sf, -40 C, res/cap low, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.467   0.437    25.6       25.8        156         154          544         542
xrefk   ref_nk       0.468   0.437    30.9       31.0        130         131          447         451
xrefp1  ref_p        0.468   0.437    15.8       16.1        920         922          1054        1053
xrefp2  ref_p        0.467   0.437    15.8       16.1        906         911          1019        1024
xsup1   start_pull   0.003   0.003    20.6       20.5        623         629          1622        1620
xsup2   start_pull   0.003   0.003    14.3       14.1        1           1            -48         -49
xsus    start_sense  0.003   0.003    20.2       20.4        0           0            -47         -46
xsuk    start_kick   0.000   0.000    39.0       39.0        4           2            0           -6
xtail   tail         3.823   3.590    15.4       15.8        67          99           **83**      **105**
xinp    pair         1.911   1.795    15.4       15.7        57          69           91          105
xinn    pair         1.911   1.795    15.4       15.7        57          69           91          105
xpcn    pcas         1.911   1.795    17.7       18.0        130         127          576         547
xpcp    pcas         1.911   1.795    17.7       18.0        130         127          576         547
xncn    ncas         1.911   1.795    23.9       24.1        123         121          455         442
xncp    ncas         1.911   1.795    23.9       24.1        123         121          455         442
xskn    sink         1.911   1.795    23.4       23.6        96          114          103         119
xskp    sink         1.911   1.795    23.4       23.6        96          114          103         119
xrpair  rep_pair     0.236   0.220    18.7       19.0        559         561          1039        1038
xrsk1   rep_sink     0.236   0.220    25.7       25.9        139         136          319         306
xrpcas  rep_pcas     0.241   0.224    17.6       17.9        134         133          759         764
xrsk2   rep_sink     0.241   0.224    25.6       25.8        150         147          442         409
xncsrc  ncas_src     0.218   0.203    16.1       16.4        813         811          807         796
xsinkb  sink_bias    0.218   0.203    23.7       24.0        245         243          543         541
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

fs_cold_lv (fs, -40 C, res/cap high, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.377   0.348    26.2       26.4        154         153          595         593
xrefk   ref_nk       0.377   0.348    31.2       31.4        136         136          543         548
xrefp1  ref_p        0.377   0.348    16.7       17.0        892         893          964         962
xrefp2  ref_p        0.377   0.348    16.7       17.0        898         902          978         984
xsup1   start_pull   0.007   0.007    18.1       17.9        721         725          1593        1591
xsup2   start_pull   0.007   0.007    10.6       10.4        0           0            -72         -73
xsus    start_sense  0.007   0.007    21.7       22.0        0           0            -43         -42
xsuk    start_kick   0.000   0.000    13.1       17.3        1           1            -22         -14
xtail   tail         2.740   2.537    16.9       17.2        79          118          **89**      **113**
xinp    pair         1.370   1.269    16.9       17.3        83          98           115         131
xinn    pair         1.370   1.269    16.9       17.3        83          98           115         131
xpcn    pcas         1.370   1.269    16.8       17.2        135         133          578         548
xpcp    pcas         1.370   1.269    16.8       17.2        135         133          578         548
xncn    ncas         1.370   1.269    24.7       24.9        114         111          389         371
xncp    ncas         1.370   1.269    24.7       24.9        114         111          389         371
xskn    sink         1.370   1.269    24.7       24.9        153         167          162         182
xskp    sink         1.370   1.269    24.7       24.9        153         167          162         182
xrpair  rep_pair     0.174   0.160    19.7       20.0        532         534          930         927
xrsk1   rep_sink     0.174   0.160    26.4       26.7        145         143          438         423
xrpcas  rep_pcas     0.183   0.168    16.5       16.9        130         129          454         459
xrsk2   rep_sink     0.183   0.168    26.2       26.4        159         157          731         696
xncsrc  ncas_src     0.201   0.186    16.4       16.7        761         754          703         686
xsinkb  sink_bias    0.201   0.186    24.0       24.3        246         244          601         599
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

fs_cold_lv_low (fs, -40 C, res/cap low, 1.71 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.488   0.456    25.5       25.7        159         158          602         600
xrefk   ref_nk       0.488   0.456    30.9       31.0        135         135          526         530
xrefp1  ref_p        0.488   0.456    15.6       15.9        884         887          970         969
xrefp2  ref_p        0.488   0.456    15.6       15.9        879         885          958         964
xsup1   start_pull   0.006   0.006    18.6       18.5        705         710          1599        1598
xsup2   start_pull   0.006   0.006    11.3       11.1        0           0            -67         -68
xsus    start_sense  0.006   0.006    20.7       20.9        0           0            -45         -44
xsuk    start_kick   0.000   0.000    12.6       5.9         1           0            -24         -31
xtail   tail         3.544   3.326    15.7       16.1        48          75           **67**      **88**
xinp    pair         1.772   1.663    15.7       16.1        66          79           100         115
xinn    pair         1.772   1.663    15.7       16.1        66          79           100         115
xpcn    pcas         1.772   1.663    15.7       16.1        140         137          586         558
xpcp    pcas         1.772   1.663    15.7       16.1        140         137          586         558
xncn    ncas         1.772   1.663    24.1       24.3        116         113          396         380
xncp    ncas         1.772   1.663    24.1       24.3        116         113          396         380
xskn    sink         1.772   1.663    23.7       23.9        143         157          147         166
xskp    sink         1.772   1.663    23.7       23.9        143         157          147         166
xrpair  rep_pair     0.226   0.210    18.9       19.1        525         527          936         934
xrsk1   rep_sink     0.226   0.210    25.8       26.0        148         146          431         418
xrpcas  rep_pcas     0.237   0.220    15.4       15.8        133         133          456         461
xrsk2   rep_sink     0.237   0.220    25.5       25.7        164         161          733         701
xncsrc  ncas_src     0.259   0.242    15.3       15.6        738         734          694         679
xsinkb  sink_bias    0.259   0.242    23.0       23.3        254         252          606         605
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ff_cold_hv (ff, -40 C, res/cap low, 1.89 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.448   0.420    25.9       26.0        155         154          555         553
xrefk   ref_nk       0.447   0.419    31.1       31.2        141         142          675         679
xrefp1  ref_p        0.447   0.419    16.5       16.7        1395        1400         1010        1009
xrefp2  ref_p        0.448   0.420    16.4       16.7        1527        1536         1194        1199
xsup1   start_pull   0.040   0.041    10.6       10.5        1210        1210         1656        1654
xsup2   start_pull   0.040   0.041    4.8        4.8         0           0            -158        -160
xsus    start_sense  0.040   0.041    20.8       21.1        0           0            -42         -41
xsuk    start_kick   0.000   0.000    38.6       38.6        90          93           148         155
xtail   tail         3.419   3.220    16.4       16.7        76          115          **86**      **109**
xinp    pair         1.709   1.610    16.2       16.5        66          79           105         120
xinn    pair         1.709   1.610    16.2       16.5        66          79           105         120
xpcn    pcas         1.709   1.610    16.6       16.9        145         142          755         725
xpcp    pcas         1.709   1.610    16.6       16.9        145         142          755         725
xncn    ncas         1.709   1.610    24.3       24.4        120         118          435         420
xncp    ncas         1.709   1.610    24.3       24.4        120         118          435         420
xskn    sink         1.709   1.610    23.9       24.2        115         132          120         137
xskp    sink         1.709   1.610    23.9       24.2        115         132          120         137
xrpair  rep_pair     0.231   0.216    19.1       19.3        519         521          974         973
xrsk1   rep_sink     0.231   0.216    25.8       25.9        156         154          572         556
xrpcas  rep_pcas     0.241   0.225    16.1       16.5        139         138          518         523
xrsk2   rep_sink     0.241   0.225    25.5       25.7        167         165          852         817
xncsrc  ncas_src     0.228   0.214    16.4       16.6        1358        1353         966         952
xsinkb  sink_bias    0.228   0.214    23.7       23.9        246         244          557         555
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========

ff_hot_hv (ff, 125 C, res/cap low, 1.89 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
device  role         id kit  id card  gm/id kit  gm/id card  gm/gds kit  gm/gds card  margin kit  margin card
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
xrefn   ref_n        0.628   0.675    16.7       16.6        146         147          410         413
xrefk   ref_nk       0.624   0.671    18.9       18.9        139         139          842         834
xrefp1  ref_p        0.624   0.671    10.3       10.1        805         799          717         719
xrefp2  ref_p        0.628   0.675    10.3       10.1        1199        1185         1247        1238
xsup1   start_pull   0.138   0.136    4.3        4.3         1149        1150         1299        1304
xsup2   start_pull   0.138   0.136    1.8        1.8         0           0            -405        -403
xsus    start_sense  0.138   0.136    14.8       14.6        0           0            -59         -62
xsuk    start_kick   0.000   0.000    22.8       22.8        129         127          470         459
xtail   tail         4.845   5.149    10.2       9.9         68          27           **101**     **53**
xinp    pair         2.423   2.574    10.2       10.0        60          44           135         102
xinn    pair         2.423   2.574    10.2       10.0        60          44           135         102
xpcn    pcas         2.423   2.574    10.9       10.7        142         148          535         604
xpcp    pcas         2.423   2.574    10.9       10.7        142         148          535         604
xncn    ncas         2.423   2.574    17.2       17.0        99          104          323         356
xncp    ncas         2.423   2.574    17.2       17.0        99          104          323         356
xskn    sink         2.423   2.574    15.4       15.2        117         81           146         109
xskp    sink         2.423   2.574    15.4       15.2        117         81           146         109
xrpair  rep_pair     0.330   0.355    11.8       11.7        270         269          657         661
xrsk1   rep_sink     0.330   0.355    16.5       16.4        168         171          717         753
xrpcas  rep_pcas     0.336   0.363    10.6       10.2        76          69           214         199
xrsk2   rep_sink     0.336   0.363    16.5       16.3        176         180          900         981
xncsrc  ncas_src     0.317   0.340    10.3       10.1        971         987          916         950
xsinkb  sink_bias    0.317   0.340    15.3       15.1        240         242          421         423
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
