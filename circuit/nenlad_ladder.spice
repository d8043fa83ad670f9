* ----------------------------------------------------------------------------
* nenlad_ladder.spice  Input branch and four-peak Nagata ladder
* ----------------------------------------------------------------------------
* Typed out by tools/ladder_netlist.py from nenlad/ladder.toml, the unit
* counts of tools/refine_ladder.py --units. Edit those, not this file.

.subckt nenlad_ladder VDD VSS PDG PDN PEAK1 PEAK2 PEAK3 PEAK4

* Supply switch
* Wide and short so that its on-resistance is under 1% of Rin at 2.0 V.
XMPD NIN PDG VDD VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Input resistor, 153 segments of l = 1.39 um
* One segment length for Rin and the ladder, so both follow the same
* rhigh corner and head resistance, and Iin falls on the peaks alike.
XRIN_1 NIN RIN_1 VSS rhigh w=0.5u l=1.39u b=0
XRIN_2 RIN_1 RIN_2 VSS rhigh w=0.5u l=1.39u b=0
XRIN_3 RIN_2 RIN_3 VSS rhigh w=0.5u l=1.39u b=0
XRIN_4 RIN_3 RIN_4 VSS rhigh w=0.5u l=1.39u b=0
XRIN_5 RIN_4 RIN_5 VSS rhigh w=0.5u l=1.39u b=0
XRIN_6 RIN_5 RIN_6 VSS rhigh w=0.5u l=1.39u b=0
XRIN_7 RIN_6 RIN_7 VSS rhigh w=0.5u l=1.39u b=0
XRIN_8 RIN_7 RIN_8 VSS rhigh w=0.5u l=1.39u b=0
XRIN_9 RIN_8 RIN_9 VSS rhigh w=0.5u l=1.39u b=0
XRIN_10 RIN_9 RIN_10 VSS rhigh w=0.5u l=1.39u b=0
XRIN_11 RIN_10 RIN_11 VSS rhigh w=0.5u l=1.39u b=0
XRIN_12 RIN_11 RIN_12 VSS rhigh w=0.5u l=1.39u b=0
XRIN_13 RIN_12 RIN_13 VSS rhigh w=0.5u l=1.39u b=0
XRIN_14 RIN_13 RIN_14 VSS rhigh w=0.5u l=1.39u b=0
XRIN_15 RIN_14 RIN_15 VSS rhigh w=0.5u l=1.39u b=0
XRIN_16 RIN_15 RIN_16 VSS rhigh w=0.5u l=1.39u b=0
XRIN_17 RIN_16 RIN_17 VSS rhigh w=0.5u l=1.39u b=0
XRIN_18 RIN_17 RIN_18 VSS rhigh w=0.5u l=1.39u b=0
XRIN_19 RIN_18 RIN_19 VSS rhigh w=0.5u l=1.39u b=0
XRIN_20 RIN_19 RIN_20 VSS rhigh w=0.5u l=1.39u b=0
XRIN_21 RIN_20 RIN_21 VSS rhigh w=0.5u l=1.39u b=0
XRIN_22 RIN_21 RIN_22 VSS rhigh w=0.5u l=1.39u b=0
XRIN_23 RIN_22 RIN_23 VSS rhigh w=0.5u l=1.39u b=0
XRIN_24 RIN_23 RIN_24 VSS rhigh w=0.5u l=1.39u b=0
XRIN_25 RIN_24 RIN_25 VSS rhigh w=0.5u l=1.39u b=0
XRIN_26 RIN_25 RIN_26 VSS rhigh w=0.5u l=1.39u b=0
XRIN_27 RIN_26 RIN_27 VSS rhigh w=0.5u l=1.39u b=0
XRIN_28 RIN_27 RIN_28 VSS rhigh w=0.5u l=1.39u b=0
XRIN_29 RIN_28 RIN_29 VSS rhigh w=0.5u l=1.39u b=0
XRIN_30 RIN_29 RIN_30 VSS rhigh w=0.5u l=1.39u b=0
XRIN_31 RIN_30 RIN_31 VSS rhigh w=0.5u l=1.39u b=0
XRIN_32 RIN_31 RIN_32 VSS rhigh w=0.5u l=1.39u b=0
XRIN_33 RIN_32 RIN_33 VSS rhigh w=0.5u l=1.39u b=0
XRIN_34 RIN_33 RIN_34 VSS rhigh w=0.5u l=1.39u b=0
XRIN_35 RIN_34 RIN_35 VSS rhigh w=0.5u l=1.39u b=0
XRIN_36 RIN_35 RIN_36 VSS rhigh w=0.5u l=1.39u b=0
XRIN_37 RIN_36 RIN_37 VSS rhigh w=0.5u l=1.39u b=0
XRIN_38 RIN_37 RIN_38 VSS rhigh w=0.5u l=1.39u b=0
XRIN_39 RIN_38 RIN_39 VSS rhigh w=0.5u l=1.39u b=0
XRIN_40 RIN_39 RIN_40 VSS rhigh w=0.5u l=1.39u b=0
XRIN_41 RIN_40 RIN_41 VSS rhigh w=0.5u l=1.39u b=0
XRIN_42 RIN_41 RIN_42 VSS rhigh w=0.5u l=1.39u b=0
XRIN_43 RIN_42 RIN_43 VSS rhigh w=0.5u l=1.39u b=0
XRIN_44 RIN_43 RIN_44 VSS rhigh w=0.5u l=1.39u b=0
XRIN_45 RIN_44 RIN_45 VSS rhigh w=0.5u l=1.39u b=0
XRIN_46 RIN_45 RIN_46 VSS rhigh w=0.5u l=1.39u b=0
XRIN_47 RIN_46 RIN_47 VSS rhigh w=0.5u l=1.39u b=0
XRIN_48 RIN_47 RIN_48 VSS rhigh w=0.5u l=1.39u b=0
XRIN_49 RIN_48 RIN_49 VSS rhigh w=0.5u l=1.39u b=0
XRIN_50 RIN_49 RIN_50 VSS rhigh w=0.5u l=1.39u b=0
XRIN_51 RIN_50 RIN_51 VSS rhigh w=0.5u l=1.39u b=0
XRIN_52 RIN_51 RIN_52 VSS rhigh w=0.5u l=1.39u b=0
XRIN_53 RIN_52 RIN_53 VSS rhigh w=0.5u l=1.39u b=0
XRIN_54 RIN_53 RIN_54 VSS rhigh w=0.5u l=1.39u b=0
XRIN_55 RIN_54 RIN_55 VSS rhigh w=0.5u l=1.39u b=0
XRIN_56 RIN_55 RIN_56 VSS rhigh w=0.5u l=1.39u b=0
XRIN_57 RIN_56 RIN_57 VSS rhigh w=0.5u l=1.39u b=0
XRIN_58 RIN_57 RIN_58 VSS rhigh w=0.5u l=1.39u b=0
XRIN_59 RIN_58 RIN_59 VSS rhigh w=0.5u l=1.39u b=0
XRIN_60 RIN_59 RIN_60 VSS rhigh w=0.5u l=1.39u b=0
XRIN_61 RIN_60 RIN_61 VSS rhigh w=0.5u l=1.39u b=0
XRIN_62 RIN_61 RIN_62 VSS rhigh w=0.5u l=1.39u b=0
XRIN_63 RIN_62 RIN_63 VSS rhigh w=0.5u l=1.39u b=0
XRIN_64 RIN_63 RIN_64 VSS rhigh w=0.5u l=1.39u b=0
XRIN_65 RIN_64 RIN_65 VSS rhigh w=0.5u l=1.39u b=0
XRIN_66 RIN_65 RIN_66 VSS rhigh w=0.5u l=1.39u b=0
XRIN_67 RIN_66 RIN_67 VSS rhigh w=0.5u l=1.39u b=0
XRIN_68 RIN_67 RIN_68 VSS rhigh w=0.5u l=1.39u b=0
XRIN_69 RIN_68 RIN_69 VSS rhigh w=0.5u l=1.39u b=0
XRIN_70 RIN_69 RIN_70 VSS rhigh w=0.5u l=1.39u b=0
XRIN_71 RIN_70 RIN_71 VSS rhigh w=0.5u l=1.39u b=0
XRIN_72 RIN_71 RIN_72 VSS rhigh w=0.5u l=1.39u b=0
XRIN_73 RIN_72 RIN_73 VSS rhigh w=0.5u l=1.39u b=0
XRIN_74 RIN_73 RIN_74 VSS rhigh w=0.5u l=1.39u b=0
XRIN_75 RIN_74 RIN_75 VSS rhigh w=0.5u l=1.39u b=0
XRIN_76 RIN_75 RIN_76 VSS rhigh w=0.5u l=1.39u b=0
XRIN_77 RIN_76 RIN_77 VSS rhigh w=0.5u l=1.39u b=0
XRIN_78 RIN_77 RIN_78 VSS rhigh w=0.5u l=1.39u b=0
XRIN_79 RIN_78 RIN_79 VSS rhigh w=0.5u l=1.39u b=0
XRIN_80 RIN_79 RIN_80 VSS rhigh w=0.5u l=1.39u b=0
XRIN_81 RIN_80 RIN_81 VSS rhigh w=0.5u l=1.39u b=0
XRIN_82 RIN_81 RIN_82 VSS rhigh w=0.5u l=1.39u b=0
XRIN_83 RIN_82 RIN_83 VSS rhigh w=0.5u l=1.39u b=0
XRIN_84 RIN_83 RIN_84 VSS rhigh w=0.5u l=1.39u b=0
XRIN_85 RIN_84 RIN_85 VSS rhigh w=0.5u l=1.39u b=0
XRIN_86 RIN_85 RIN_86 VSS rhigh w=0.5u l=1.39u b=0
XRIN_87 RIN_86 RIN_87 VSS rhigh w=0.5u l=1.39u b=0
XRIN_88 RIN_87 RIN_88 VSS rhigh w=0.5u l=1.39u b=0
XRIN_89 RIN_88 RIN_89 VSS rhigh w=0.5u l=1.39u b=0
XRIN_90 RIN_89 RIN_90 VSS rhigh w=0.5u l=1.39u b=0
XRIN_91 RIN_90 RIN_91 VSS rhigh w=0.5u l=1.39u b=0
XRIN_92 RIN_91 RIN_92 VSS rhigh w=0.5u l=1.39u b=0
XRIN_93 RIN_92 RIN_93 VSS rhigh w=0.5u l=1.39u b=0
XRIN_94 RIN_93 RIN_94 VSS rhigh w=0.5u l=1.39u b=0
XRIN_95 RIN_94 RIN_95 VSS rhigh w=0.5u l=1.39u b=0
XRIN_96 RIN_95 RIN_96 VSS rhigh w=0.5u l=1.39u b=0
XRIN_97 RIN_96 RIN_97 VSS rhigh w=0.5u l=1.39u b=0
XRIN_98 RIN_97 RIN_98 VSS rhigh w=0.5u l=1.39u b=0
XRIN_99 RIN_98 RIN_99 VSS rhigh w=0.5u l=1.39u b=0
XRIN_100 RIN_99 RIN_100 VSS rhigh w=0.5u l=1.39u b=0
XRIN_101 RIN_100 RIN_101 VSS rhigh w=0.5u l=1.39u b=0
XRIN_102 RIN_101 RIN_102 VSS rhigh w=0.5u l=1.39u b=0
XRIN_103 RIN_102 RIN_103 VSS rhigh w=0.5u l=1.39u b=0
XRIN_104 RIN_103 RIN_104 VSS rhigh w=0.5u l=1.39u b=0
XRIN_105 RIN_104 RIN_105 VSS rhigh w=0.5u l=1.39u b=0
XRIN_106 RIN_105 RIN_106 VSS rhigh w=0.5u l=1.39u b=0
XRIN_107 RIN_106 RIN_107 VSS rhigh w=0.5u l=1.39u b=0
XRIN_108 RIN_107 RIN_108 VSS rhigh w=0.5u l=1.39u b=0
XRIN_109 RIN_108 RIN_109 VSS rhigh w=0.5u l=1.39u b=0
XRIN_110 RIN_109 RIN_110 VSS rhigh w=0.5u l=1.39u b=0
XRIN_111 RIN_110 RIN_111 VSS rhigh w=0.5u l=1.39u b=0
XRIN_112 RIN_111 RIN_112 VSS rhigh w=0.5u l=1.39u b=0
XRIN_113 RIN_112 RIN_113 VSS rhigh w=0.5u l=1.39u b=0
XRIN_114 RIN_113 RIN_114 VSS rhigh w=0.5u l=1.39u b=0
XRIN_115 RIN_114 RIN_115 VSS rhigh w=0.5u l=1.39u b=0
XRIN_116 RIN_115 RIN_116 VSS rhigh w=0.5u l=1.39u b=0
XRIN_117 RIN_116 RIN_117 VSS rhigh w=0.5u l=1.39u b=0
XRIN_118 RIN_117 RIN_118 VSS rhigh w=0.5u l=1.39u b=0
XRIN_119 RIN_118 RIN_119 VSS rhigh w=0.5u l=1.39u b=0
XRIN_120 RIN_119 RIN_120 VSS rhigh w=0.5u l=1.39u b=0
XRIN_121 RIN_120 RIN_121 VSS rhigh w=0.5u l=1.39u b=0
XRIN_122 RIN_121 RIN_122 VSS rhigh w=0.5u l=1.39u b=0
XRIN_123 RIN_122 RIN_123 VSS rhigh w=0.5u l=1.39u b=0
XRIN_124 RIN_123 RIN_124 VSS rhigh w=0.5u l=1.39u b=0
XRIN_125 RIN_124 RIN_125 VSS rhigh w=0.5u l=1.39u b=0
XRIN_126 RIN_125 RIN_126 VSS rhigh w=0.5u l=1.39u b=0
XRIN_127 RIN_126 RIN_127 VSS rhigh w=0.5u l=1.39u b=0
XRIN_128 RIN_127 RIN_128 VSS rhigh w=0.5u l=1.39u b=0
XRIN_129 RIN_128 RIN_129 VSS rhigh w=0.5u l=1.39u b=0
XRIN_130 RIN_129 RIN_130 VSS rhigh w=0.5u l=1.39u b=0
XRIN_131 RIN_130 RIN_131 VSS rhigh w=0.5u l=1.39u b=0
XRIN_132 RIN_131 RIN_132 VSS rhigh w=0.5u l=1.39u b=0
XRIN_133 RIN_132 RIN_133 VSS rhigh w=0.5u l=1.39u b=0
XRIN_134 RIN_133 RIN_134 VSS rhigh w=0.5u l=1.39u b=0
XRIN_135 RIN_134 RIN_135 VSS rhigh w=0.5u l=1.39u b=0
XRIN_136 RIN_135 RIN_136 VSS rhigh w=0.5u l=1.39u b=0
XRIN_137 RIN_136 RIN_137 VSS rhigh w=0.5u l=1.39u b=0
XRIN_138 RIN_137 RIN_138 VSS rhigh w=0.5u l=1.39u b=0
XRIN_139 RIN_138 RIN_139 VSS rhigh w=0.5u l=1.39u b=0
XRIN_140 RIN_139 RIN_140 VSS rhigh w=0.5u l=1.39u b=0
XRIN_141 RIN_140 RIN_141 VSS rhigh w=0.5u l=1.39u b=0
XRIN_142 RIN_141 RIN_142 VSS rhigh w=0.5u l=1.39u b=0
XRIN_143 RIN_142 RIN_143 VSS rhigh w=0.5u l=1.39u b=0
XRIN_144 RIN_143 RIN_144 VSS rhigh w=0.5u l=1.39u b=0
XRIN_145 RIN_144 RIN_145 VSS rhigh w=0.5u l=1.39u b=0
XRIN_146 RIN_145 RIN_146 VSS rhigh w=0.5u l=1.39u b=0
XRIN_147 RIN_146 RIN_147 VSS rhigh w=0.5u l=1.39u b=0
XRIN_148 RIN_147 RIN_148 VSS rhigh w=0.5u l=1.39u b=0
XRIN_149 RIN_148 RIN_149 VSS rhigh w=0.5u l=1.39u b=0
XRIN_150 RIN_149 RIN_150 VSS rhigh w=0.5u l=1.39u b=0
XRIN_151 RIN_150 RIN_151 VSS rhigh w=0.5u l=1.39u b=0
XRIN_152 RIN_151 RIN_152 VSS rhigh w=0.5u l=1.39u b=0
XRIN_153 RIN_152 TOP VSS rhigh w=0.5u l=1.39u b=0

* Input device, 14 units of W = 7.912 um
* W/L of 3.7 keeps Vds less Vdsat of M1 at 75 mV or more at the top of
* the input span, ff with rhigh wcs at 125 C and 3.6 V included.
XM1_1 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM1_2 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM1_3 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM1_4 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM1_5 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM1_6 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM1_7 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM1_8 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM1_9 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM1_10 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM1_11 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM1_12 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM1_13 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM1_14 FOOT TOP VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u

* Ladder, R1 to R4 of 2, 2, 4, 7 segments
XR1_1 TOP R1_1 VSS rhigh w=0.5u l=1.39u b=0
XR1_2 R1_1 T1 VSS rhigh w=0.5u l=1.39u b=0
XR2_1 T1 R2_1 VSS rhigh w=0.5u l=1.39u b=0
XR2_2 R2_1 T2 VSS rhigh w=0.5u l=1.39u b=0
XR3_1 T2 R3_1 VSS rhigh w=0.5u l=1.39u b=0
XR3_2 R3_1 R3_2 VSS rhigh w=0.5u l=1.39u b=0
XR3_3 R3_2 R3_3 VSS rhigh w=0.5u l=1.39u b=0
XR3_4 R3_3 T3 VSS rhigh w=0.5u l=1.39u b=0
XR4_1 T3 R4_1 VSS rhigh w=0.5u l=1.39u b=0
XR4_2 R4_1 R4_2 VSS rhigh w=0.5u l=1.39u b=0
XR4_3 R4_2 R4_3 VSS rhigh w=0.5u l=1.39u b=0
XR4_4 R4_3 R4_4 VSS rhigh w=0.5u l=1.39u b=0
XR4_5 R4_4 R4_5 VSS rhigh w=0.5u l=1.39u b=0
XR4_6 R4_5 R4_6 VSS rhigh w=0.5u l=1.39u b=0
XR4_7 R4_6 FOOT VSS rhigh w=0.5u l=1.39u b=0

* Peak devices, 2, 4, 4, 28 units
* Unit counts set the peak heights for the flattest sum over the corners.
* L of 30 um holds the drain modulation of ISUM under 1% over 1.6 V.
XM2_1 PEAK1 T1 VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM2_2 PEAK1 T1 VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM3_1 PEAK2 T2 VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM3_2 PEAK2 T2 VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM3_3 PEAK2 T2 VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM3_4 PEAK2 T2 VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM4_1 PEAK3 T3 VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM4_2 PEAK3 T3 VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM4_3 PEAK3 T3 VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM4_4 PEAK3 T3 VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_1 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_2 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_3 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_4 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_5 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_6 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_7 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_8 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_9 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_10 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_11 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_12 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_13 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_14 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_15 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_16 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_17 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_18 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_19 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_20 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_21 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_22 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_23 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_24 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_25 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_26 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_27 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u
XM5_28 PEAK4 FOOT VSS VSS sg13_hv_nmos w=7.912u l=30u ng=1 as=2.69p ad=2.69p ps=16.5u pd=16.5u

* Power-down pull-down on TOP
XMPDN TOP PDN VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends nenlad_ladder
