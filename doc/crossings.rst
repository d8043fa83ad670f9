.. ----------------------------------------------------------------------------
.. crossings.rst  Block benches at the corner crossings
.. ----------------------------------------------------------------------------
.. Written by tools/crossings.py (make crossings); rerun it rather than editing.

========================
NENLAD corner crossings
========================

Every figure below was printed by ``signoff sim tools/crossings.toml BENCH --corner NAME``, run by
``make crossings`` on 2026-12-25 on the schematic netlists, with every
figure whose name carries a unit. A run that gave no figure is listed as failed with the
last lines it printed. signoff sim judges every row of the configuration whose figure
the bench prints, also rows that the specification binds at one corner only
(nominal_output at typical, compliance at slow and 2.0 V), and its `at` entries replace
the crossing's own temperature or supply in the rows marked with them. The crossings
are given in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Passives
     - VDD (V)
     - Temperature (C)
   * - ss_bcs_hot_2v0
     - ss
     - bcs
     - 2.0
     - 125
   * - ff_wcs_cold_3v6
     - ff
     - wcs
     - 3.6
     - -40
   * - ff_wcs_hot_3v6
     - ff
     - wcs
     - 3.6
     - 125
   * - fast_hot_2v0
     - ff
     - bcs
     - 2.0
     - 125
   * - slow_cold_3v6
     - ss
     - wcs
     - 3.6
     - -40

block_ladder
------------

The block_ladder bench gives the ladder peak sum over 2.0 to 3.6 V, with the mirror as its load.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ladder_ripple_pct
     - isum_ua
     - peak1_low_pct
     - peak4_high_pct
     - foot_low_v
     - foot_high_v
   * - ss_bcs_hot_2v0
     - 3.6063
     - 2.7476
     - 13.229
     - 19.667
     - 0.5083
     - 0.45266
   * - ff_wcs_cold_3v6
     - 3.9729
     - 0.47806
     - 28.093
     - 0.40191
     - 0.48938
     - 0.387
   * - ff_wcs_hot_3v6
     - 4.373
     - 1.3305
     - 17.816
     - 9.524
     - 0.36124
     - 0.28416
   * - fast_hot_2v0
     - 1.8426
     - 2.6025
     - 14.702
     - 15.944
     - 0.40933
     - 0.34689
   * - slow_cold_3v6
     - 3.9217
     - 0.50147
     - 25.65
     - 0.64111
     - 0.59093
     - 0.49259

signoff sim judged no row missed for this bench at the crossings.

block_mirror
------------

The block_mirror bench gives the PMOS mirror ratio at 0.5, 1 and 3 uA and its output conductance.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ratio_error_pct
     - gout_ns
     - isum_v
     - vdd_v
     - input_drop_v
   * - ss_bcs_hot_2v0
     - 0.0407..0.10444
     - 0.838
     - 1.321
     - 1.9999
     - 0.67895
   * - ff_wcs_cold_3v6
     - 0.15153..0.20912
     - 3.044
     - 2.8413
     - 3.5999
     - 0.75857
   * - ff_wcs_hot_3v6
     - 0.1804..0.36068
     - 4.736
     - 3.0224
     - 3.5999
     - 0.57756
   * - fast_hot_2v0
     - 0.066..0.13614
     - 0.836
     - 1.4224
     - 1.9999
     - 0.57756
   * - slow_cold_3v6
     - 0.1295..0.18054
     - 2.252
     - 2.7355
     - 3.5999
     - 0.86442

signoff sim judged no row missed for this bench at the crossings.

block_sinks
-----------

The block_sinks bench gives the sink ratio to the reference and compliance.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ratio_error_pct
     - compliance_pct
     - sweep_low_v
     - sweep_high_v
     - gout_ns
   * - ss_bcs_hot_2v0
     - 0.0683
     - 0.15589
     - 0.6
     - 2
     - 1.1144
   * - ff_wcs_cold_3v6
     - 0.373
     - 0.65007
     - 0.6
     - 3.6
     - 2.173
   * - ff_wcs_hot_3v6
     - 0.2662
     - 0.44144
     - 0.6
     - 3.6
     - 1.4743
   * - fast_hot_2v0
     - 0.1004
     - 0.16624
     - 0.6
     - 2
     - 1.1886
   * - slow_cold_3v6
     - 0.298
     - 0.59579
     - 0.6
     - 3.6
     - 1.9906

signoff sim judged no row missed for this bench at the crossings.

block_pd
--------

The block_pd bench gives the PD buffer levels, stress on its loads and both edges.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pdb_on_v
     - pdb_off_v
     - pdb_sleep_us
     - pdb_wake_us
     - pdg_on_v
     - pdg_off_v
     - pdg_sleep_us
     - pdg_wake_us
     - pdn_on_v
     - pdn_off_v
     - pdn_sleep_us
     - pdn_wake_us
     - load_gate_v
     - pd_sleep_us
     - pd_wake_us
     - edge_gate_v
   * - ss_bcs_hot_2v0
     - 2
     - 0.614
     - 1.7363
     - 0.2314
     - 0.6119
     - 2
     - 0.4155
     - 2.1717
     - 0
     - 1.577
     - 4.2385
     - 0.3105
     - 1.577
     - 4.2385
     - 2.1717
     - 1.7657..1.7658
   * - ff_wcs_cold_3v6
     - 3.6
     - 1.0605
     - 0.3404
     - 0.2413
     - 1.0653
     - 3.6
     - 0.0257
     - 0.2558
     - 0
     - 2.8453
     - 0.0214
     - 0.2325
     - 2.8453
     - 0.3404
     - 0.2558
     - 2.9511
   * - ff_wcs_hot_3v6
     - 3.6
     - 0.897
     - 0.3034
     - 0.2283
     - 0.8953
     - 3.6
     - 0.0412
     - 0.2661
     - 0
     - 3.0108
     - 0.051
     - 0.2151
     - 3.0108
     - 0.3034
     - 0.2661
     - 3.1151
   * - fast_hot_2v0
     - 2
     - 0.5168
     - 1.0847
     - 0.2257
     - 0.5192
     - 2
     - 0.2473
     - 1.3457
     - 0
     - 1.6259
     - 1.0371
     - 0.2617
     - 1.6259
     - 1.0847
     - 1.3457
     - 1.7065
   * - slow_cold_3v6
     - 3.6
     - 1.1908
     - 0.3661
     - 0.2468
     - 1.1952
     - 3.6
     - 0.0841
     - 0.272
     - 0
     - 2.7302
     - 0.0773
     - 0.2447
     - 2.7302
     - 0.3661
     - 0.272
     - 2.8993

signoff sim judged no row missed for this bench at the crossings.

pd_sweep
--------

The pd_sweep bench gives the whole macro's largest supply current as PD ramps slowly between the rails.

.. list-table::
   :header-rows: 1

   * - Crossing
     - peak_supply_ua
     - low_supply_ua
     - high_supply_ua
   * - ss_bcs_hot_2v0
     - 19.424
     - 19.209
     - 0.00097437
   * - ff_wcs_cold_3v6
     - 9.0066
     - 6.1593
     - 0.0089582
   * - ff_wcs_hot_3v6
     - 13.599
     - 12.731
     - 0.028019
   * - fast_hot_2v0
     - 19.227
     - 18.99
     - 0.0029073
   * - slow_cold_3v6
     - 9.0841
     - 6.1376
     - 0.001989

signoff sim judged no row missed for this bench at the crossings.

function
--------

The function bench gives the whole macro after power-up and a power-down cycle.

.. list-table::
   :header-rows: 1

   * - Crossing
     - iout_ua
     - isupply_ua
     - off_na
     - wake_shift_pct
   * - ss_bcs_hot_2v0
     - 2.6735
     - 19.209
     - 1.3828
     - 0.00052365
   * - ss_bcs_hot_2v0 temp=27 vdd=3.3
     - 1.4591
     - 13.751
     - 2.4064
     - 0
   * - ff_wcs_cold_3v6
     - 0.49372
     - 6.1593
     - 9.0818
     - 0
   * - ff_wcs_cold_3v6 temp=27 vdd=3.3
     - 0.71498
     - 7.6573
     - 8.4941
     - 1.3986e-05
   * - ff_wcs_hot_3v6
     - 1.3152
     - 12.731
     - 28.477
     - 0
   * - ff_wcs_hot_3v6 temp=27 vdd=3.3
     - 0.71498
     - 7.6573
     - 8.4941
     - 1.3986e-05
   * - fast_hot_2v0
     - 2.5873
     - 18.99
     - 3.328
     - 0.0001546
   * - fast_hot_2v0 temp=27 vdd=3.3
     - 1.3853
     - 13.601
     - 8.4704
     - 0
   * - slow_cold_3v6
     - 0.51725
     - 6.1376
     - 2.0998
     - 1.9333e-05
   * - slow_cold_3v6 temp=27 vdd=3.3
     - 0.7479
     - 7.6726
     - 2.4305
     - 1.3371e-05

signoff sim judged these rows missed at the crossings:

- row nominal_output, missed on the schematic: 2.673539 uA (at least 0.95, at most 1.05) at ss_bcs_hot_2v0
- row process_spread, missed on the schematic: 1.459126 uA (at least 0.65, at most 1.4) at ss_bcs_hot_2v0 temp=27 vdd=3.3
- row nominal_output, missed on the schematic: 0.4937233 uA (at least 0.95, at most 1.05) at ff_wcs_cold_3v6
- row nominal_output, missed on the schematic: 1.315234 uA (at least 0.95, at most 1.05) at ff_wcs_hot_3v6
- row nominal_output, missed on the schematic: 2.587251 uA (at least 0.95, at most 1.05) at fast_hot_2v0
- row nominal_output, missed on the schematic: 0.5172493 uA (at least 0.95, at most 1.05) at slow_cold_3v6

linereg
-------

The linereg bench gives the whole macro over VDD from 2.0 to 3.6 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ripple_pct
     - foot_low_v
     - isum_low_v
     - iref_low_v
     - vdd_low_v
     - mirror_headroom_v
   * - ss_bcs_hot_2v0
     - 3.6678
     - 0.50825
     - 1.2034
     - 0.80805
     - 1.9998
     - 1.1918
   * - ff_wcs_cold_3v6
     - 4.3149
     - 0.48935
     - 1.2837
     - 0.64864
     - 2
     - 1.3513
   * - ff_wcs_hot_3v6
     - 4.1167
     - 0.36118
     - 1.3907
     - 0.61017
     - 1.9999
     - 1.3897
   * - fast_hot_2v0
     - 1.6732
     - 0.40927
     - 1.3139
     - 0.69923
     - 1.9998
     - 1.3006
   * - slow_cold_3v6
     - 4.201
     - 0.59091
     - 1.1766
     - 0.74943
     - 2
     - 1.2505

signoff sim judged no row missed for this bench at the crossings.

compliance
----------

The compliance bench gives the whole macro, each output from 0.6 V to VDD.

.. list-table::
   :header-rows: 1

   * - Crossing
     - shift_pct
     - sweep_low_v
     - sweep_high_v
     - body_na
   * - ss_bcs_hot_2v0 temp=-40
     - 0.26217
     - 0.6
     - 2
     - 0.067197
   * - ss_bcs_hot_2v0 temp=125
     - 0.14592
     - 0.6
     - 1.9999
     - 0.058672
   * - ff_wcs_cold_3v6 temp=-40
     - 0.76585
     - 0.6
     - 3.6
     - 14.873
   * - ff_wcs_cold_3v6 temp=125
     - 0.41913
     - 0.6
     - 3.5999
     - 30.204
   * - ff_wcs_hot_3v6 temp=-40
     - 0.76585
     - 0.6
     - 3.6
     - 14.873
   * - ff_wcs_hot_3v6 temp=125
     - 0.41913
     - 0.6
     - 3.5999
     - 30.204
   * - fast_hot_2v0 temp=-40
     - 0.28946
     - 0.6
     - 2
     - 0.067022
   * - fast_hot_2v0 temp=125
     - 0.15656
     - 0.6
     - 1.9999
     - 0.063265
   * - slow_cold_3v6 temp=-40
     - 0.69914
     - 0.6
     - 3.6
     - 15.351
   * - slow_cold_3v6 temp=125
     - 0.38386
     - 0.6
     - 3.5999
     - 30.735

signoff sim judged no row missed for this bench at the crossings.

headroom
--------

The headroom bench gives the saturation margins, schematic device parameters.

.. list-table::
   :header-rows: 1

   * - Crossing
     - margin_v
   * - ss_bcs_hot_2v0
     - 0.31141..1.0503
   * - ff_wcs_cold_3v6
     - 0.24999..2.8169
   * - ff_wcs_hot_3v6
     - 0.075386..2.8589
   * - fast_hot_2v0
     - 0.21306..1.1635
   * - slow_cold_3v6
     - 0.35391..2.7152

signoff sim judged no row missed for this bench at the crossings.
