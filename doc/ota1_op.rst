.. Written by spuds bias ota1 from cells/ota1.spice

OTA1 operating point
====================

We hold OTA1 at its DC operating point with both inputs at vicm (a unity-gain VCVS from vicm), the CMFB switches in phase 2 and cmc driven by a servo of gain 10000 that holds the output common mode at vcm = 0.75 V.

The reference resistor is res_xhigh_po in series with res_generic_nd, and the level shifts are res_xhigh_po segments. ngspice drops the temperature coefficient of the res_xhigh_po body, so every figure is given in two views:

- kit: the kit as ngspice simulates it.
- card: the res_xhigh_po body replaced by a plain resistor with the model card's tc1 and tc2 about 25 C.

Every deck also carries a lone res_xhigh_po_0p35 (10 um) as a probe. A card run fails unless its probe reads the kit's value times the card's R(T)/R(25 C) within 1 % of the change, so the override is seen to act in each deck. The operating point starts from gmin stepping, and a run with any node of the block more than 100 mV beyond a rail fails.

The supply current runs from 3.39 uA (ss_cold_1v71, card) to 6.33 uA (ff_hot, card). The least saturation margin is 60 mV (xinp, ff_hot_1v71, card).

Currents
--------

============  =======  ====  ========  =========  ===========  ========  ============
condition     vdd (V)  view  ref (uA)  tail (uA)  supply (uA)  vicm (V)  probe (kOhm)
============  =======  ====  ========  =========  ===========  ========  ============
tt            1.8      kit   0.516     2.783      4.634        0.502     73.55
tt            1.8      card  0.517     2.789      4.643        0.502     73.18
ss_cold       1.8      kit   0.422     2.289      3.755        0.419     84.57
ss_cold       1.8      card  0.388     2.108      3.456        0.399     99.89
ff_hot        1.8      kit   0.649     3.497      5.913        0.636     62.49
ff_hot        1.8      card  0.698     3.744      6.334        0.683     49.71
ss_cold_1v71  1.71     kit   0.416     2.252      3.680        0.340     84.57
ss_cold_1v71  1.71     card  0.382     2.075      3.387        0.321     99.89
ff_hot_1v71   1.71     kit   0.644     3.466      5.826        0.554     62.49
ff_hot_1v71   1.71     card  0.692     3.711      6.243        0.600     49.71
============  =======  ====  ========  =========  ===========  ========  ============

Headroom
--------

Margins are \|vds\| - \|vdsat\| in mV, for a pair the worse side. The least column names the device with the smallest margin among those that must saturate, which is every device except the start-up branch and the CMFB switches.

============  =======  ====  ====  ====  ====  ====  =========
condition     vdd (V)  view  tail  pair  pcas  ncas  least
============  =======  ====  ====  ====  ====  ====  =========
tt            1.8      kit   196   83    440   489   xinp (83)
tt            1.8      card  195   83    441   490   xinp (83)
ss_cold       1.8      kit   183   75    527   521   xinp (75)
ss_cold       1.8      card  211   87    495   503   xinp (87)
ff_hot        1.8      kit   202   86    335   451   xinp (86)
ff_hot        1.8      card  143   63    405   486   xinp (63)
ss_cold_1v71  1.71     kit   173   72    451   525   xinp (72)
ss_cold_1v71  1.71     card  201   83    420   508   xinp (83)
ff_hot_1v71   1.71     kit   195   84    256   454   xinp (84)
ff_hot_1v71   1.71     card  137   60    324   489   xinp (60)
============  =======  ====  ====  ====  ====  ====  =========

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
xtail   tail         2.783   2.789    12.8       12.8        211         210          196         195
xinp    pair         1.392   1.394    14.0       14.0        47          47           **83**      **83**
xinn    pair         1.392   1.394    14.0       14.0        47          47           83          83
xpcn    pcas         1.392   1.394    15.0       15.0        121         121          440         441
xpcp    pcas         1.392   1.394    15.0       15.0        121         121          440         441
xncn    ncas         1.392   1.394    21.5       21.5        122         122          489         490
xncp    ncas         1.392   1.394    21.5       21.5        122         122          489         490
xskn    sink         1.392   1.394    20.7       20.7        89          89           137         136
xskp    sink         1.392   1.394    20.7       20.7        89          89           137         136
xrpair  rep_pair     0.256   0.257    15.1       15.1        420         420          858         858
xrsk1   rep_sink     0.256   0.257    21.4       21.4        152         153          442         442
xrpcas  rep_pcas     0.263   0.264    13.7       13.7        130         130          496         496
xrsk2   rep_sink     0.263   0.264    21.3       21.3        165         165          641         642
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
xtail   tail         2.289   2.108    15.6       16.0        203         242          183         211
xinp    pair         1.144   1.054    17.3       17.7        50          62           **75**      **87**
xinn    pair         1.144   1.054    17.3       17.7        50          62           75          87
xpcn    pcas         1.144   1.054    19.0       19.4        117         114          527         495
xpcp    pcas         1.144   1.054    19.0       19.4        117         114          527         495
xncn    ncas         1.144   1.054    25.1       25.3        131         129          521         503
xncp    ncas         1.144   1.054    25.1       25.3        131         129          521         503
xskn    sink         1.144   1.054    25.0       25.3        92          102          134         154
xskp    sink         1.144   1.054    25.0       25.3        92          102          134         154
xrpair  rep_pair     0.198   0.182    19.1       19.4        565         567          996         994
xrsk1   rep_sink     0.198   0.182    26.0       26.3        142         140          374         355
xrpcas  rep_pcas     0.204   0.186    17.8       18.2        129         127          714         719
xrsk2   rep_sink     0.204   0.186    25.9       26.2        153         150          526         489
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
xtail   tail         3.497   3.744    10.2       10.0        198         116          202         143
xinp    pair         1.749   1.872    11.0       10.7        38          26           **86**      **63**
xinn    pair         1.749   1.872    11.0       10.7        38          26           86          63
xpcn    pcas         1.749   1.872    11.9       11.6        115         127          335         405
xpcp    pcas         1.749   1.872    11.9       11.6        115         127          335         405
xncn    ncas         1.749   1.872    17.1       17.0        107         111          451         486
xncp    ncas         1.749   1.872    17.1       17.0        107         111          451         486
xskn    sink         1.749   1.872    16.1       15.9        74          50           130         92
xskp    sink         1.749   1.872    16.1       15.9        74          50           130         92
xrpair  rep_pair     0.337   0.364    11.8       11.6        270         268          658         661
xrsk1   rep_sink     0.337   0.364    16.6       16.4        159         164          553         599
xrpcas  rep_pcas     0.345   0.373    10.5       10.2        78          71           218         203
xrsk2   rep_sink     0.345   0.373    16.5       16.3        172         177          790         874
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
xtail   tail         2.252   2.075    15.7       16.0        191         230          173         201
xinp    pair         1.126   1.038    17.4       17.8        47          59           **72**      **83**
xinn    pair         1.126   1.038    17.4       17.8        47          59           72          83
xpcn    pcas         1.126   1.038    19.1       19.4        114         110          451         420
xpcp    pcas         1.126   1.038    19.1       19.4        114         110          451         420
xncn    ncas         1.126   1.038    25.1       25.3        131         129          525         508
xncp    ncas         1.126   1.038    25.1       25.3        131         129          525         508
xskn    sink         1.126   1.038    25.0       25.3        90          100          131         150
xskp    sink         1.126   1.038    25.0       25.3        90          100          131         150
xrpair  rep_pair     0.192   0.176    19.2       19.5        566         568          995         993
xrsk1   rep_sink     0.192   0.176    26.2       26.4        134         130          295         277
xrpcas  rep_pcas     0.198   0.181    17.9       18.3        129         127          710         715
xrsk2   rep_sink     0.198   0.181    26.0       26.3        148         145          453         418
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
xtail   tail         3.466   3.711    10.2       10.0        189         108          195         137
xinp    pair         1.733   1.855    11.0       10.7        37          25           **84**      **60**
xinn    pair         1.733   1.855    11.0       10.7        37          25           84          60
xpcn    pcas         1.733   1.855    11.9       11.6        93          113          256         324
xpcp    pcas         1.733   1.855    11.9       11.6        93          113          256         324
xncn    ncas         1.733   1.855    17.2       17.0        108         111          454         489
xncp    ncas         1.733   1.855    17.2       17.0        108         111          454         489
xskn    sink         1.733   1.855    16.1       15.9        73          49           128         90
xskp    sink         1.733   1.855    16.1       15.9        73          49           128         90
xrpair  rep_pair     0.331   0.357    11.8       11.7        270         268          658         661
xrsk1   rep_sink     0.331   0.357    16.6       16.5        153         158          471         516
xrpcas  rep_pcas     0.339   0.367    10.5       10.2        77          70           215         200
xrsk2   rep_sink     0.339   0.367    16.5       16.4        169         174          713         795
xncsrc  ncas_src     0.326   0.350    10.2       10.0        837         858          758         793
xsinkb  sink_bias    0.326   0.350    16.6       16.5        147         148          411         413
======  ===========  ======  =======  =========  ==========  ==========  ===========  ==========  ===========
