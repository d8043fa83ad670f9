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
     - 3.6062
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
     - 4.3726
     - 1.3305
     - 17.816
     - 9.524
     - 0.36124
     - 0.28416
   * - fast_hot_2v0
     - 1.8425
     - 2.6025
     - 14.702
     - 15.944
     - 0.40933
     - 0.34689
   * - slow_cold_3v6
     - 3.9216
     - 0.50147
     - 25.65
     - 0.64112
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
     - 0.0376..0.10268
     - 0.848
     - 1.321
     - 1.9999
     - 0.67895
   * - ff_wcs_cold_3v6
     - 0.1498..0.20728
     - 2.924
     - 2.8413
     - 3.5999
     - 0.75857
   * - ff_wcs_hot_3v6
     - 0.17737..0.35502
     - 4.482
     - 3.0224
     - 3.5999
     - 0.57756
   * - fast_hot_2v0
     - 0.0633..0.13446
     - 0.842
     - 1.4224
     - 1.9999
     - 0.57756
   * - slow_cold_3v6
     - 0.12797..0.17902
     - 2.158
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
     - 0.1661
     - 0.38561
     - 0.6
     - 2
     - 2.7593
   * - ff_wcs_cold_3v6
     - 1.0766
     - 3.9451
     - 0.6
     - 3.6
     - 13.271
   * - ff_wcs_hot_3v6
     - 0.9887
     - 3.2148
     - 0.6
     - 3.6
     - 10.792
   * - fast_hot_2v0
     - 0.2355
     - 0.39034
     - 0.6
     - 2
     - 2.7943
   * - slow_cold_3v6
     - 0.8607
     - 3.8863
     - 0.6
     - 3.6
     - 13.063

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
   * - ss_bcs_hot_2v0
     - 2
     - 0.6153
     - 0.6854
     - 0.061
     - 0.6131
     - 2
     - 0.1082
     - 0.7647
     - 0
     - 1.5676
     - 0.949
     - 0.064
     - 1.5676
     - 0.949
     - 0.7647
   * - ff_wcs_cold_3v6
     - 3.6
     - 0.9995
     - 0.0855
     - 0.0225
     - 1.0053
     - 3.6
     - 0.0341
     - 0.0299
     - 0
     - 2.9554
     - 0.0334
     - 0.0213
     - 2.9554
     - 0.0855
     - 0.0299
   * - ff_wcs_hot_3v6
     - 3.6
     - 0.9129
     - 0.1177
     - 0.0361
     - 0.9091
     - 3.6
     - 0.0437
     - 0.039
     - 0
     - 2.9919
     - 0.0411
     - 0.0299
     - 2.9919
     - 0.1177
     - 0.039
   * - fast_hot_2v0
     - 2
     - 0.5622
     - 0.2691
     - 0.0564
     - 0.5588
     - 2
     - 0.0823
     - 0.1673
     - 0
     - 1.5916
     - 0.1276
     - 0.052
     - 1.5916
     - 0.2691
     - 0.1673
   * - slow_cold_3v6
     - 3.6
     - 1.1364
     - 0.0999
     - 0.025
     - 1.1424
     - 3.6
     - 0.0398
     - 0.0355
     - 0
     - 2.8186
     - 0.04
     - 0.0238
     - 2.8186
     - 0.0999
     - 0.0355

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
     - 19.242
     - 19.052
     - 0.00077634
   * - ff_wcs_cold_3v6
     - 7.8236
     - 5.7362
     - 0.00017891
   * - ff_wcs_hot_3v6
     - 13.535
     - 12.089
     - 0.0053173
   * - fast_hot_2v0
     - 18.975
     - 18.741
     - 0.0029522
   * - slow_cold_3v6
     - 7.7848
     - 5.7843
     - 3.5643e-05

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
     - 2.6745
     - 19.052
     - 0.94127
     - 7.478e-05
   * - ss_bcs_hot_2v0 temp=27 vdd=3.3
     - 1.4636
     - 13.238
     - 0.17006
     - 0
   * - ff_wcs_cold_3v6
     - 0.49783
     - 5.7362
     - 0.28634
     - 2.0087e-05
   * - ff_wcs_cold_3v6 temp=27 vdd=3.3
     - 0.71824
     - 7.2317
     - 0.41931
     - 1.3923e-05
   * - ff_wcs_hot_3v6
     - 1.3236
     - 12.089
     - 5.4341
     - 0
   * - ff_wcs_hot_3v6 temp=27 vdd=3.3
     - 0.71824
     - 7.2317
     - 0.41931
     - 1.3923e-05
   * - fast_hot_2v0
     - 2.5893
     - 18.741
     - 3.0443
     - 0
   * - fast_hot_2v0 temp=27 vdd=3.3
     - 1.3906
     - 12.968
     - 0.3948
     - 0
   * - slow_cold_3v6
     - 0.52069
     - 5.7843
     - 0.1456
     - 1.9205e-05
   * - slow_cold_3v6 temp=27 vdd=3.3
     - 0.75067
     - 7.3234
     - 0.19495
     - 1.3321e-05

signoff sim judged these rows missed at the crossings:

- row nominal_output, missed on the schematic: 2.674528 uA (at least 0.95, at most 1.05) at ss_bcs_hot_2v0
- row process_spread, missed on the schematic: 1.4636 uA (at least 0.65, at most 1.4) at ss_bcs_hot_2v0 temp=27 vdd=3.3
- row nominal_output, missed on the schematic: 0.4978301 uA (at least 0.95, at most 1.05) at ff_wcs_cold_3v6
- row nominal_output, missed on the schematic: 1.323612 uA (at least 0.95, at most 1.05) at ff_wcs_hot_3v6
- row nominal_output, missed on the schematic: 2.589299 uA (at least 0.95, at most 1.05) at fast_hot_2v0
- row nominal_output, missed on the schematic: 0.5206892 uA (at least 0.95, at most 1.05) at slow_cold_3v6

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
     - 3.7637
     - 0.50825
     - 1.2034
     - 0.8385
     - 1.9998
     - 1.1613
   * - ff_wcs_cold_3v6
     - 4.9209
     - 0.48934
     - 1.2837
     - 0.65955
     - 2
     - 1.3404
   * - ff_wcs_hot_3v6
     - 3.8217
     - 0.36118
     - 1.3907
     - 0.63272
     - 1.9999
     - 1.3672
   * - fast_hot_2v0
     - 1.6761
     - 0.40927
     - 1.3139
     - 0.72759
     - 1.9998
     - 1.2722
   * - slow_cold_3v6
     - 4.6641
     - 0.5909
     - 1.1766
     - 0.76116
     - 2
     - 1.2388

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
   * - ss_bcs_hot_2v0 temp=-40
     - 0.60656
     - 0.6
     - 1.9997
   * - ss_bcs_hot_2v0 temp=125
     - 0.37699
     - 0.6
     - 1.9993
   * - ff_wcs_cold_3v6 temp=-40
     - 4.2538
     - 0.6
     - 3.5998
   * - ff_wcs_cold_3v6 temp=125
     - 3.0862
     - 0.6
     - 3.5996
   * - ff_wcs_hot_3v6 temp=-40
     - 4.2538
     - 0.6
     - 3.5998
   * - ff_wcs_hot_3v6 temp=125
     - 3.0862
     - 0.6
     - 3.5996
   * - fast_hot_2v0 temp=-40
     - 0.62541
     - 0.6
     - 1.9997
   * - fast_hot_2v0 temp=125
     - 0.3843
     - 0.6
     - 1.9994
   * - slow_cold_3v6 temp=-40
     - 4.1889
     - 0.6
     - 3.5998
   * - slow_cold_3v6 temp=125
     - 3.0138
     - 0.6
     - 3.5996

signoff sim judged these rows missed at the crossings:

- row compliance, missed on the schematic: 4.253814 % (at most 1) at ff_wcs_cold_3v6 temp=-40; 2 values from 3.0862 to 4.2538, 2 outside
- row compliance, missed on the schematic: 4.253814 % (at most 1) at ff_wcs_hot_3v6 temp=-40; 2 values from 3.0862 to 4.2538, 2 outside
- row compliance, missed on the schematic: 4.188864 % (at most 1) at slow_cold_3v6 temp=-40; 2 values from 3.0138 to 4.1889, 2 outside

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
     - 0.24999..2.8059
   * - ff_wcs_hot_3v6
     - 0.075386..2.8589
   * - fast_hot_2v0
     - 0.21306..1.1635
   * - slow_cold_3v6
     - 0.3539..2.7034

signoff sim judged no row missed for this bench at the crossings.
