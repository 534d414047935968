Crossed corners
===============

The locked corners tie each process corner to one supply, one temperature and one set of passives. The
specification's ranges (3.0 to 3.6 V analog, 1.08 to 1.32 V logic, -40 to 85 C) allow other pairings, so we
also run the shortest bench of every block at five crossings of those ranges. CI does not run them. The
corners live in ``benches/crossed.toml``, outside ``signoff/``, which includes the project's sign-off
configuration and adds the crossings. Every project row and every specification row with a block bench is
judged there as at the locked corners.

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 with the kit's models.

Corners
-------

The crossing fixes some of the conditions and leaves the others to us. We chose the remaining ones to make
each corner harsher, pairing slow passives with slow devices and fast passives with fast devices, as the locked
corners do.

=======  =======  =====  ======  =====  ========  ===============================================
corner   process  vdda   vddd    temp   passives  chosen by us
=======  =======  =====  ======  =====  ========  ===============================================
ss_hot   ss       3.0 V  1.08 V  85 C   wcs       vdda, vddd and passives
ff_cold  ff       3.0 V  1.08 V  -40 C  bcs       passives
tt_wcs   tt       3.3 V  1.2 V   27 C   wcs       supplies and temperature, at their nominal values
tt_bcs   tt       3.3 V  1.2 V   27 C   bcs       supplies and temperature, at their nominal values
fs_hot   fs       3.6 V  1.08 V  85 C   typical   passives, typical as at the locked skewed corner
=======  =======  =====  ======  =====  ========  ===============================================

At ss_hot both supplies sit at their minimum, because the low vdda takes the most from the follower's
headroom and the low vddd slows the interface.

"Passives" sets the kit's resistor, MIM capacitor and HBT corners together. The kit has no diode corner for
fs, so fs_hot takes typical diodes, as sf_cold does.

Running
-------

``make crossed`` runs::

   signoff sim benches/crossed.toml startup column ota settle comparator levelshift \
       --corner ss_hot,ff_cold,tt_wcs,tt_bcs,fs_hot -j 2

It took 806 s of CPU (797 s user, 9 s system) and 442 s on the wall clock with two ngspice processes at a time.
The runs are left in ``build/signoff/crossed.sim.startup+column+ota+settle+comparator+levelshift/spec``.

Rows
----

Every row with a block bench is met at every crossing.

=================  ===========  ======  =======  =================
row                limit        worst   where    range
=================  ===========  ======  =======  =================
ota_gain           >= 70 dB     75.19   fs_hot   75.19 to 79.80
ota_phase_margin   >= 55 deg    69.15   ff_cold  69.15 to 75.48
settling           <= 80 ns     38.01   tt_wcs   27.95 to 38.01
startup            <= 10 us     0       ss_hot   0 to 0
follower_gain      >= 0.8       0.8542  ss_hot   0.8542 to 0.8644
follower_headroom  >= 100 mV    285.9   ss_hot   285.9 to 1005.5
load_saturation    >= 25 mV     35.73   ss_hot   35.73 to 50.38
=================  ===========  ======  =======  =================

No block stopped working. The comparator made no wrong decision and the interface no logic error at any
crossing. Two printed figures without a row stay near their values at the locked corners. The OTA's phase margin in
p1 and during reset falls to 51.6 and 50.6 deg at ff_cold (51.9 and 51.0 deg at ff_hot), and the non-overlap
of the interface is least at ff_cold with 3.92 ns (3.8 ns at sf_cold). The column step through Cs settles
slowest at ss_hot, in 44.7 ns.

Figures
-------

These are all the figures the benches printed, as printed. A range (``a to b``) is a measured vector that the
bench reduces to the figures below it.

Bias (``startup`` bench)
~~~~~~~~~~~~~~~~~~~~~~~~

===============  ==========  ==========  ==========  ==========  ==========
figure           ss_hot      ff_cold     tt_wcs      tt_bcs      fs_hot
===============  ==========  ==========  ==========  ==========  ==========
lowest           9.9997e-05  9.9997e-05  9.0906e-05  9.0906e-05  8.3331e-05
final            9.9296e-06  9.7446e-06  8.6105e-06  1.1771e-05  1.1608e-05
time_us          0           0           0           0           0
unit_current_ua  9.9296      9.7446      8.6105      11.771      11.608
===============  ==========  ==========  ==========  ==========  ==========

Column (``column`` bench)
~~~~~~~~~~~~~~~~~~~~~~~~~

=================  ==========  ==========  ==========  ==========  ==========
figure             ss_hot      ff_cold     tt_wcs      tt_bcs      fs_hot
=================  ==========  ==========  ==========  ==========  ==========
fd_top             2.7141      2.5648      2.6179      2.6487      2.5945
fd_bottom          1.29        1.1609      1.2063      1.2373      1.1812
gain_top           0.85423     0.86441     0.86107     0.86094     0.8615
gain_bottom        0.82341     0.8387      0.83222     0.83252     0.82859
load_top           4.9553e-05  4.9099e-05  4.3035e-05  5.8816e-05  5.7579e-05
load_bottom        4.944e-05   4.8964e-05  4.2928e-05  5.8685e-05  5.7461e-05
cascode_bottom     0.07867     0.14931     0.12273     0.097311    0.063783
source_bottom      0.035728    0.047638    0.035794    0.050377    0.047173
headroom_mv        285.91      435.2       682.14      651.3       1005.5
load_margin_mv     35.728      47.638      35.794      50.377      47.173
cascode_margin_mv  78.67       149.31      122.73      97.311      63.783
source_margin_mv   35.728      47.638      35.794      50.377      47.173
load_ua            49.553      49.099      43.035      58.816      57.579
load_change_pct    0.22828     0.27463     0.24863     0.2222      0.20462
=================  ==========  ==========  ==========  ==========  ==========

OTA (``ota`` bench)
~~~~~~~~~~~~~~~~~~~

=============  =======================  ========================  ========================  ========================  ========================
figure         ss_hot                   ff_cold                   tt_wcs                    tt_bcs                    fs_hot
=============  =======================  ========================  ========================  ========================  ========================
ugf            2.493e+07 to 4.8156e+07  3.6453e+07 to 6.6507e+07  2.5782e+07 to 4.9826e+07  3.6024e+07 to 6.6171e+07  3.0099e+07 to 5.6548e+07
phase          -124.4 to -104.52        -129.36 to -110.85        -125.22 to -107.05        -128.72 to -110.06        -127.13 to -108.9
pm_deg         75.478                   69.152                    72.948                    69.937                    71.099
ugf_mhz        24.93                    36.453                    25.782                    36.024                    30.099
pm_p1_deg      56.077                   51.569                    55.514                    52.175                    53.7
ugf_p1_mhz     48.156                   66.507                    49.827                    66.171                    56.547
pm_reset_deg   55.596                   50.641                    54.776                    51.276                    52.869
ugf_reset_mhz  47.738                   66.34                     49.703                    65.971                    56.444
gain_db        76.392                   79.713                    79.803                    77.712                    75.19
gain_2v1_db    76.392                   79.713                    79.803                    77.712                    75.19
power_uw       390.07                   389.92                    373.67                    509.47                    539.37
=============  =======================  ========================  ========================  ========================  ========================

Integrator (``settle`` bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================  =======================  ========================  ========================  ========================
figure          ss_hot                    ff_cold                  tt_wcs                    tt_bcs                    fs_hot
==============  ========================  =======================  ========================  ========================  ========================
fd_reset_v      2.4796                    2.3332                   2.3853                    2.4161                    2.362
fd_signal_v     1.29                      1.1609                   1.2063                    1.2373                    1.1812
before          1.406 to 1.9068           1.4064 to 1.9104         1.4065 to 1.9073          1.4069 to 1.9107          1.4072 to 1.9093
after           1.406 to 1.9068           1.4064 to 1.9104         1.4065 to 1.9073          1.4069 to 1.9107          1.4072 to 1.9093
drift           1.406 to 1.9068           1.4064 to 1.9104         1.4065 to 1.9073          1.4069 to 1.9107          1.4072 to 1.9093
last            2.3732e-07 to 1.0497e-06  2.2684e-07 to 1.039e-06  2.3787e-07 to 1.0466e-06  2.2583e-07 to 1.0339e-06  2.3099e-07 to 1.0391e-06
settle_ns       37.321                    29.142                   38.014                    27.951                    32.721
settle_up_ns    37.321                    26.842                   37.865                    25.826                    30.985
settle_down_ns  30.369                    29.142                   38.014                    27.951                    32.721
column_ns       44.717                    33.965                   41.605                    28.905                    34.145
step_vcm_mv     500.81                    504                      500.83                    503.8                     502.07
step_column_mv  149.29                    149.05                   148.51                    148.18                    147.22
==============  ========================  =======================  ========================  ========================  ========================

Comparator (``comparator`` bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===============  ==================  ==================  =================  =================  ==================
figure           ss_hot              ff_cold             tt_wcs             tt_bcs             fs_hot
===============  ==================  ==================  =================  =================  ==================
vearly           4.6671e-10 to 1.08  3.3836e-10 to 1.08  1.6351e-10 to 1.2  1.6351e-10 to 1.2  7.306e-10 to 1.08
vlate            4.6671e-10 to 1.08  3.3836e-10 to 1.08  1.6351e-10 to 1.2  1.6351e-10 to 1.2  7.3061e-10 to 1.08
rise_delay       1.776e-09           1.0213e-09          1.1695e-09         1.1786e-09         1.356e-09
fall_delay       1.3675e-09          7.6068e-10          9.2387e-10         9.3342e-10         9.7275e-10
analog_current   3.163e-05           3.1761e-05          2.8074e-05         3.7674e-05         3.7268e-05
logic_current    9.0517e-09          8.6474e-09          1.492e-08          1.489e-08          7.5744e-09
inp_high         1.6749              1.6749              1.6749             1.6749             1.6749
inp_low          1.6749              1.6749              1.6749             1.6749             1.6749
inn_high         1.675               1.675               1.675              1.675              1.675
inn_low          1.675               1.675               1.675              1.675              1.675
inp_rise_left    1.6749              1.6749              1.6749             1.6749             1.6749
inp_fall_left    1.6749              1.6749              1.6749             1.6749             1.6749
inn_rise_left    1.675               1.675               1.675              1.675              1.675
inn_fall_left    1.675               1.675               1.675              1.675              1.675
decision_errors  0                   0                   0                  0                  0
delay_ns         1.776               1.0213              1.1695             1.1786             1.356
current_ua       31.639              31.769              28.089             37.689             37.276
kick_mv          0.011               0.02                0.017              0.019              0.021
kick_left_uv     2.2204e-10          2.2204e-10          2.2204e-10         2.2204e-10         2.2204e-10
decided          4.6671e-10 to 1.08  3.3836e-10 to 1.08  2.3553e-10 to 1.2  2.3573e-10 to 1.2  7.3061e-10 to 1.08
offset_mv        -0.00048828         0.00048828          0.00048828         0.00048828         -0.00048828
===============  ==================  ==================  =================  =================  ==================

Interface (``levelshift`` bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ========================  ========================  ========================  ========================  ========================
figure          ss_hot                    ff_cold                   tt_wcs                    tt_bcs                    fs_hot
==============  ========================  ========================  ========================  ========================  ========================
analog_current  -2.1971e-05               -2.2279e-05               -2.5205e-05               -2.4566e-05               -2.8688e-05
logic_current   -4.6114e-09               -3.2984e-09               -4.0878e-09               -4.1957e-09               -4.6358e-09
rise_shift      1.3057e-08                6.9667e-09                9.0544e-09                8.2004e-09                9.3524e-09
fall_shift      4.6948e-09                2.7405e-09                3.2393e-09                3.1634e-09                3.4536e-09
crossed         5.0449e-07 to 1.0152e-06  5.0275e-07 to 1.0085e-06  5.0317e-07 to 1.0108e-06  5.0309e-07 to 1.0099e-06  5.0339e-07 to 1.0111e-06
shift_ns        13.057                    6.9667                    9.0544                    8.2004                    9.3524
nonoverlap_ns   7.7356                    3.9227                    5.4212                    4.6527                    5.4484
current_ua      21.975                    22.283                    25.209                    24.57                     28.692
logic_errors    0                         0                         0                         0                         0
==============  ========================  ========================  ========================  ========================  ========================
