Crossed corners
===============

The locked corners tie each process corner to one supply, one temperature and one set of passives. The
specification's ranges (3.0 to 3.6 V analog, 1.08 to 1.32 V logic, -40 to 85 C) allow other pairings, so we
also run the shortest bench of every block at five crossings of those ranges. CI does not run them. The
corners live in ``benches/crossed.toml``, outside ``signoff/``, which includes the project's sign-off
configuration and adds the crossings. Every project row and every specification row with a block bench is
judged there as at the locked corners.

Every figure below is from ``make crossed`` on the tree of commit d1adf15 (2026-12-22), simulated in ngspice 45 with
the kit's models. The OTA and the integrator are extracted from their layout (capacitance only), as in
CI's runs; the other blocks are schematics.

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

It took 447 s of CPU (440 s user, 7 s system) and 474 s on the wall clock with two ngspice processes at a
time, beside other runs on the same 8 cores. The runs are left in
``build/signoff/crossed.sim.startup+column+ota+settle+comparator+levelshift/spec``. The tables of figures
below were made from the printed lines of that run by ``doc/crossed_tables.py``.

Rows
----

Every row with a block bench is met at every crossing, the project's phase-margin and break-before-make rows
included.

=================  ===========  ======  =======  =================
row                limit        worst   where    range
=================  ===========  ======  =======  =================
ota_gain           >= 70 dB     75.20   fs_hot   75.20 to 79.83
ota_phase_margin   >= 55 deg    73.70   ff_cold  73.70 to 78.34
pm_p1              >= 60 deg    62.20   ff_cold  62.20 to 66.53
pm_reset           >= 60 deg    60.87   ff_cold  60.87 to 65.52
settling           <= 80 ns     50.15   ss_hot   37.66 to 50.15
startup            <= 10 us     0       ss_hot   0 to 0
follower_gain      >= 0.8       0.8542  ss_hot   0.8542 to 0.8644
follower_headroom  >= 100 mV    285.9   ss_hot   285.9 to 1005.5
load_saturation    >= 25 mV     35.73   ss_hot   35.73 to 50.38
gap_refs           >= 10 ns     22.03   ss_hot   22.03 to 23.30
gap_sample_bottom  >= 10 ns     22.03   ss_hot   22.03 to 23.30
gap_sample_top     >= 10 ns     25.18   fs_hot   25.18 to 25.41
gap_reference_top  >= 10 ns     25.18   fs_hot   25.18 to 25.41
=================  ===========  ======  =======  =================

No block stopped working. The comparator made no wrong decision and the interface no logic error at any
crossing. The settling keeps about 25 ns of the 75 ns phase at ss_hot, the slowest crossing, and the column
step through Cs settles slowest there too, in 51.8 ns. With the 0.64 pF OTA load of commit 53acbb7 the p1
and reset margins had fallen to 51.6 and 50.6 deg at ff_cold; the 1.1 pF load of commit 68797a1 holds them
above 60 deg at every crossing.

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
ugf            1.8293e+07 to 3.152e+07  2.7364e+07 to 4.6072e+07  1.9049e+07 to 3.3126e+07  2.6859e+07 to 4.5368e+07  2.2303e+07 to 3.8198e+07
phase          -114.48 to -101.66       -119.13 to -106.3         -115.03 to -103.28        -118.5 to -105.7          -116.95 to -104.74
pm_deg         78.344                   73.701                    76.719                    74.297                    75.262
ugf_mhz        18.293                   27.364                    19.049                    26.859                    22.303
pm_p1_deg      66.527                   62.202                    66.021                    62.825                    64.225
ugf_p1_mhz     31.453                   45.521                    32.779                    44.852                    37.744
pm_reset_deg   65.524                   60.871                    64.968                    61.499                    63.053
ugf_reset_mhz  31.52                    46.072                    33.126                    45.368                    38.198
gain_db        76.395                   79.76                     79.825                    77.734                    75.197
gain_2v1_db    76.395                   79.76                     79.825                    77.734                    75.197
power_uw       390.07                   389.92                    373.67                    509.47                    539.37
=============  =======================  ========================  ========================  ========================  ========================

Integrator (``settle`` bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

====================  ========================  ========================  =======================  ========================  ========================
figure                ss_hot                    ff_cold                   tt_wcs                   tt_bcs                    fs_hot
====================  ========================  ========================  =======================  ========================  ========================
fd_reset_v            2.4796                    2.3332                    2.3853                   2.4161                    2.362
fd_signal_v           1.29                      1.1609                    1.2063                   1.2373                    1.1812
before                1.4059 to 1.9105          1.4063 to 1.9149          1.4064 to 1.911          1.4067 to 1.9151          1.407 to 1.9133
after                 1.4059 to 1.9105          1.4063 to 1.9149          1.4064 to 1.911          1.4067 to 1.9151          1.407 to 1.9133
drift                 1.4059 to 1.9105          1.4063 to 1.9149          1.4064 to 1.911          1.4067 to 1.9151          1.407 to 1.9133
last                  2.4144e-07 to 1.0568e-06  2.3879e-07 to 1.0412e-06  2.471e-07 to 1.0539e-06  2.3766e-07 to 1.0408e-06  2.4419e-07 to 1.0468e-06
peak                  1.7505 to 1.9107          1.7556 to 1.9219          1.7502 to 1.9117         1.7533 to 1.9204          1.7508 to 1.9177
trough                1.4058 to 1.414           1.4058 to 1.4117          1.4062 to 1.4088         1.4063 to 1.4163          1.4067 to 1.4158
settle_ns             50.15                     38.79                     48.852                   37.664                    44.187
settle_up_ns          41.437                    38.79                     47.099                   37.664                    44.187
settle_down_ns        50.15                     30.637                    48.852                   29.497                    36.298
column_ns             51.831                    36.236                    48.905                   35.762                    41.807
step_vcm_mv           504.6                     508.63                    504.67                   508.45                    506.34
step_column_mv        150.02                    149.69                    149.3                    148.99                    148.15
overshoot_pct         0.034087                  1.3642                    0.13316                  1.0268                    0.85635
overshoot_up_pct      0.034087                  1.3642                    0.13316                  1.0268                    0.85635
overshoot_down_pct    0.023781                  0.091421                  0.029326                 0.081226                  0.055496
overshoot_column_pct  0                         3.395                     0                        2.0947                    0.74587
====================  ========================  ========================  =======================  ========================  ========================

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

====================  ========================  ========================  ========================  ========================  ========================
figure                ss_hot                    ff_cold                   tt_wcs                    tt_bcs                    fs_hot
====================  ========================  ========================  ========================  ========================  ========================
analog_current        -9.1862e-06               -9.3164e-06               -1.0196e-05               -1.0196e-05               -1.1585e-05
logic_current         -8.6181e-07               -9.2309e-07               -1.0213e-06               -1.0213e-06               -9.6042e-07
high_d                1.08                      1.08                      1.2                       1.2                       1.08
high_a                3.0088                    3.008                     3.3088                    3.3088                    3.6078
n_off                 3.0236e-07 to 4.0351e-07  3.0141e-07 to 4.021e-07   3.0164e-07 to 4.0244e-07  3.0164e-07 to 4.0244e-07  3.0185e-07 to 4.0275e-07
p_off                 3.0164e-07 to 4.0391e-07  3.0097e-07 to 4.0232e-07  3.0111e-07 to 4.027e-07   3.0111e-07 to 4.027e-07   3.0134e-07 to 4.0305e-07
n_on                  3.2594e-07 to 4.287e-07   3.2562e-07 to 4.2724e-07  3.2562e-07 to 4.2753e-07  3.2562e-07 to 4.2753e-07  3.2576e-07 to 4.2775e-07
p_on                  3.2655e-07 to 4.2777e-07  3.2594e-07 to 4.2666e-07  3.26e-07 to 4.2686e-07    3.26e-07 to 4.2686e-07    3.2621e-07 to 4.2703e-07
delay                 8.762e-10 to 3.9737e-09   5.1092e-10 to 2.3368e-09  5.1454e-10 to 2.6937e-09  5.1454e-10 to 2.6937e-09  6.8761e-10 to 2.9467e-09
gap_refs_ns           22.033                    23.303                    22.919                    22.919                    22.714
gap_sample_bottom_ns  22.033                    23.303                    22.919                    22.919                    22.714
gap_sample_top_ns     25.413                    25.247                    25.217                    25.217                    25.177
gap_reference_top_ns  25.413                    25.247                    25.217                    25.217                    25.177
shift_ns              3.9737                    2.3368                    2.6937                    2.6937                    2.9467
current_ua            10.048                    10.239                    11.218                    11.218                    12.546
logic_errors          0                         0                         0                         0                         0
====================  ========================  ========================  ========================  ========================  ========================
