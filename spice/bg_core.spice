.subckt bg_core vdd vss pg a b f e2 vtop ibias

* MIRROR, CASCODED (gm/ID near 5 at 9.3 uA, about 0.3 % sigma between legs)
xma1 na pg vdd vdd sg13_hv_pmos w=18u l=4u ng=2 ; leg A, W*L 72 um2 for matching
xma2 a pcas na vdd sg13_hv_pmos w=16u l=1u ng=2 ; cascode, raises rout about 40x
xmb1 nb pg vdd vdd sg13_hv_pmos w=18u l=4u ng=2 ; leg B, W*L 72 um2 for matching
xmb2 b pcas nb vdd sg13_hv_pmos w=16u l=1u ng=2 ; cascode, raises rout about 40x
xmout1 nt pg vdd vdd sg13_hv_pmos w=18u l=4u ng=2 ; output leg, W*L 72 um2 for matching
xmout2 vtop pcas nt vdd sg13_hv_pmos w=16u l=1u ng=2 ; cascode, raises rout about 40x
xmo1 no pg vdd vdd sg13_hv_pmos w=4.5u l=4u ; op-amp bias leg, quarter of a leg
xmo2 ibias pcas no vdd sg13_hv_pmos w=4u l=1u ; its cascode

* CASCODE BIAS
* This leg has no cascode of its own, so pcas comes up as soon as the mirror gates are pulled down.
xmc1 nn pg vdd vdd sg13_hv_pmos w=4.5u l=4u ; quarter leg, 2.3 uA
xmc3 nn nn vss vss sg13_hv_nmos w=2u l=4u ; diode
xmc4 pcas nn vss vss sg13_hv_nmos w=2u l=4u ; sinks 2.3 uA from the pcas diode
xmc5 pcas pcas vdd vdd sg13_hv_pmos w=1u l=8u ; weak diode, Vsg near 1.3 V leaves 0.5 V across the mirror

* Q1, 4 UNITS AT THE CENTRE OF THE 8 X 8 ARRAY
* Self-heating is off on every unit, each of which dissipates about 1 uW. With the kit's default, the
* loop bench's operating point ended in NaN from the npn thermal nodes at slow_cold and fast_hot;
* where the operating point solves with it, vref is about 80 uV lower (77 uV at slow_cold, -40 C,
* and 82 uV at tt, 27 C, at the pair (136, 1000)), which the trim takes up with the level.
xq1_0 a a vss vss npn13G2 selft=0
xq1_1 a a vss vss npn13G2 selft=0
xq1_2 a a vss vss npn13G2 selft=0
xq1_3 a a vss vss npn13G2 selft=0
* Q2, 32 UNITS AROUND Q1
xq2_0 e2 e2 vss vss npn13G2 selft=0
xq2_1 e2 e2 vss vss npn13G2 selft=0
xq2_2 e2 e2 vss vss npn13G2 selft=0
xq2_3 e2 e2 vss vss npn13G2 selft=0
xq2_4 e2 e2 vss vss npn13G2 selft=0
xq2_5 e2 e2 vss vss npn13G2 selft=0
xq2_6 e2 e2 vss vss npn13G2 selft=0
xq2_7 e2 e2 vss vss npn13G2 selft=0
xq2_8 e2 e2 vss vss npn13G2 selft=0
xq2_9 e2 e2 vss vss npn13G2 selft=0
xq2_10 e2 e2 vss vss npn13G2 selft=0
xq2_11 e2 e2 vss vss npn13G2 selft=0
xq2_12 e2 e2 vss vss npn13G2 selft=0
xq2_13 e2 e2 vss vss npn13G2 selft=0
xq2_14 e2 e2 vss vss npn13G2 selft=0
xq2_15 e2 e2 vss vss npn13G2 selft=0
xq2_16 e2 e2 vss vss npn13G2 selft=0
xq2_17 e2 e2 vss vss npn13G2 selft=0
xq2_18 e2 e2 vss vss npn13G2 selft=0
xq2_19 e2 e2 vss vss npn13G2 selft=0
xq2_20 e2 e2 vss vss npn13G2 selft=0
xq2_21 e2 e2 vss vss npn13G2 selft=0
xq2_22 e2 e2 vss vss npn13G2 selft=0
xq2_23 e2 e2 vss vss npn13G2 selft=0
xq2_24 e2 e2 vss vss npn13G2 selft=0
xq2_25 e2 e2 vss vss npn13G2 selft=0
xq2_26 e2 e2 vss vss npn13G2 selft=0
xq2_27 e2 e2 vss vss npn13G2 selft=0
xq2_28 e2 e2 vss vss npn13G2 selft=0
xq2_29 e2 e2 vss vss npn13G2 selft=0
xq2_30 e2 e2 vss vss npn13G2 selft=0
xq2_31 e2 e2 vss vss npn13G2 selft=0
* DUMMY RING
* Every terminal on node A puts as much collector-substrate junction on A as Q2 puts on e2, so the
* substrate leakage at 125 C cancels. They carry no current, so self-heating is switched off on them.
xqd_0 a a a vss npn13G2 selft=0
xqd_1 a a a vss npn13G2 selft=0
xqd_2 a a a vss npn13G2 selft=0
xqd_3 a a a vss npn13G2 selft=0
xqd_4 a a a vss npn13G2 selft=0
xqd_5 a a a vss npn13G2 selft=0
xqd_6 a a a vss npn13G2 selft=0
xqd_7 a a a vss npn13G2 selft=0
xqd_8 a a a vss npn13G2 selft=0
xqd_9 a a a vss npn13G2 selft=0
xqd_10 a a a vss npn13G2 selft=0
xqd_11 a a a vss npn13G2 selft=0
xqd_12 a a a vss npn13G2 selft=0
xqd_13 a a a vss npn13G2 selft=0
xqd_14 a a a vss npn13G2 selft=0
xqd_15 a a a vss npn13G2 selft=0
xqd_16 a a a vss npn13G2 selft=0
xqd_17 a a a vss npn13G2 selft=0
xqd_18 a a a vss npn13G2 selft=0
xqd_19 a a a vss npn13G2 selft=0
xqd_20 a a a vss npn13G2 selft=0
xqd_21 a a a vss npn13G2 selft=0
xqd_22 a a a vss npn13G2 selft=0
xqd_23 a a a vss npn13G2 selft=0
xqd_24 a a a vss npn13G2 selft=0
xqd_25 a a a vss npn13G2 selft=0
xqd_26 a a a vss npn13G2 selft=0
xqd_27 a a a vss npn13G2 selft=0

* R1 AND R2, 127 UNITS OF 902.9 OHM EACH (115 kohm)
xr1_0 a r1_0 vss rsil w=2u l=256.7u
xr1_1 r1_0 r1_1 vss rsil w=2u l=256.7u
xr1_2 r1_1 r1_2 vss rsil w=2u l=256.7u
xr1_3 r1_2 r1_3 vss rsil w=2u l=256.7u
xr1_4 r1_3 r1_4 vss rsil w=2u l=256.7u
xr1_5 r1_4 r1_5 vss rsil w=2u l=256.7u
xr1_6 r1_5 r1_6 vss rsil w=2u l=256.7u
xr1_7 r1_6 r1_7 vss rsil w=2u l=256.7u
xr1_8 r1_7 r1_8 vss rsil w=2u l=256.7u
xr1_9 r1_8 r1_9 vss rsil w=2u l=256.7u
xr1_10 r1_9 r1_10 vss rsil w=2u l=256.7u
xr1_11 r1_10 r1_11 vss rsil w=2u l=256.7u
xr1_12 r1_11 r1_12 vss rsil w=2u l=256.7u
xr1_13 r1_12 r1_13 vss rsil w=2u l=256.7u
xr1_14 r1_13 r1_14 vss rsil w=2u l=256.7u
xr1_15 r1_14 r1_15 vss rsil w=2u l=256.7u
xr1_16 r1_15 r1_16 vss rsil w=2u l=256.7u
xr1_17 r1_16 r1_17 vss rsil w=2u l=256.7u
xr1_18 r1_17 r1_18 vss rsil w=2u l=256.7u
xr1_19 r1_18 r1_19 vss rsil w=2u l=256.7u
xr1_20 r1_19 r1_20 vss rsil w=2u l=256.7u
xr1_21 r1_20 r1_21 vss rsil w=2u l=256.7u
xr1_22 r1_21 r1_22 vss rsil w=2u l=256.7u
xr1_23 r1_22 r1_23 vss rsil w=2u l=256.7u
xr1_24 r1_23 r1_24 vss rsil w=2u l=256.7u
xr1_25 r1_24 r1_25 vss rsil w=2u l=256.7u
xr1_26 r1_25 r1_26 vss rsil w=2u l=256.7u
xr1_27 r1_26 r1_27 vss rsil w=2u l=256.7u
xr1_28 r1_27 r1_28 vss rsil w=2u l=256.7u
xr1_29 r1_28 r1_29 vss rsil w=2u l=256.7u
xr1_30 r1_29 r1_30 vss rsil w=2u l=256.7u
xr1_31 r1_30 r1_31 vss rsil w=2u l=256.7u
xr1_32 r1_31 r1_32 vss rsil w=2u l=256.7u
xr1_33 r1_32 r1_33 vss rsil w=2u l=256.7u
xr1_34 r1_33 r1_34 vss rsil w=2u l=256.7u
xr1_35 r1_34 r1_35 vss rsil w=2u l=256.7u
xr1_36 r1_35 r1_36 vss rsil w=2u l=256.7u
xr1_37 r1_36 r1_37 vss rsil w=2u l=256.7u
xr1_38 r1_37 r1_38 vss rsil w=2u l=256.7u
xr1_39 r1_38 r1_39 vss rsil w=2u l=256.7u
xr1_40 r1_39 r1_40 vss rsil w=2u l=256.7u
xr1_41 r1_40 r1_41 vss rsil w=2u l=256.7u
xr1_42 r1_41 r1_42 vss rsil w=2u l=256.7u
xr1_43 r1_42 r1_43 vss rsil w=2u l=256.7u
xr1_44 r1_43 r1_44 vss rsil w=2u l=256.7u
xr1_45 r1_44 r1_45 vss rsil w=2u l=256.7u
xr1_46 r1_45 r1_46 vss rsil w=2u l=256.7u
xr1_47 r1_46 r1_47 vss rsil w=2u l=256.7u
xr1_48 r1_47 r1_48 vss rsil w=2u l=256.7u
xr1_49 r1_48 r1_49 vss rsil w=2u l=256.7u
xr1_50 r1_49 r1_50 vss rsil w=2u l=256.7u
xr1_51 r1_50 r1_51 vss rsil w=2u l=256.7u
xr1_52 r1_51 r1_52 vss rsil w=2u l=256.7u
xr1_53 r1_52 r1_53 vss rsil w=2u l=256.7u
xr1_54 r1_53 r1_54 vss rsil w=2u l=256.7u
xr1_55 r1_54 r1_55 vss rsil w=2u l=256.7u
xr1_56 r1_55 r1_56 vss rsil w=2u l=256.7u
xr1_57 r1_56 r1_57 vss rsil w=2u l=256.7u
xr1_58 r1_57 r1_58 vss rsil w=2u l=256.7u
xr1_59 r1_58 r1_59 vss rsil w=2u l=256.7u
xr1_60 r1_59 r1_60 vss rsil w=2u l=256.7u
xr1_61 r1_60 r1_61 vss rsil w=2u l=256.7u
xr1_62 r1_61 r1_62 vss rsil w=2u l=256.7u
xr1_63 r1_62 r1_63 vss rsil w=2u l=256.7u
xr1_64 r1_63 r1_64 vss rsil w=2u l=256.7u
xr1_65 r1_64 r1_65 vss rsil w=2u l=256.7u
xr1_66 r1_65 r1_66 vss rsil w=2u l=256.7u
xr1_67 r1_66 r1_67 vss rsil w=2u l=256.7u
xr1_68 r1_67 r1_68 vss rsil w=2u l=256.7u
xr1_69 r1_68 r1_69 vss rsil w=2u l=256.7u
xr1_70 r1_69 r1_70 vss rsil w=2u l=256.7u
xr1_71 r1_70 r1_71 vss rsil w=2u l=256.7u
xr1_72 r1_71 r1_72 vss rsil w=2u l=256.7u
xr1_73 r1_72 r1_73 vss rsil w=2u l=256.7u
xr1_74 r1_73 r1_74 vss rsil w=2u l=256.7u
xr1_75 r1_74 r1_75 vss rsil w=2u l=256.7u
xr1_76 r1_75 r1_76 vss rsil w=2u l=256.7u
xr1_77 r1_76 r1_77 vss rsil w=2u l=256.7u
xr1_78 r1_77 r1_78 vss rsil w=2u l=256.7u
xr1_79 r1_78 r1_79 vss rsil w=2u l=256.7u
xr1_80 r1_79 r1_80 vss rsil w=2u l=256.7u
xr1_81 r1_80 r1_81 vss rsil w=2u l=256.7u
xr1_82 r1_81 r1_82 vss rsil w=2u l=256.7u
xr1_83 r1_82 r1_83 vss rsil w=2u l=256.7u
xr1_84 r1_83 r1_84 vss rsil w=2u l=256.7u
xr1_85 r1_84 r1_85 vss rsil w=2u l=256.7u
xr1_86 r1_85 r1_86 vss rsil w=2u l=256.7u
xr1_87 r1_86 r1_87 vss rsil w=2u l=256.7u
xr1_88 r1_87 r1_88 vss rsil w=2u l=256.7u
xr1_89 r1_88 r1_89 vss rsil w=2u l=256.7u
xr1_90 r1_89 r1_90 vss rsil w=2u l=256.7u
xr1_91 r1_90 r1_91 vss rsil w=2u l=256.7u
xr1_92 r1_91 r1_92 vss rsil w=2u l=256.7u
xr1_93 r1_92 r1_93 vss rsil w=2u l=256.7u
xr1_94 r1_93 r1_94 vss rsil w=2u l=256.7u
xr1_95 r1_94 r1_95 vss rsil w=2u l=256.7u
xr1_96 r1_95 r1_96 vss rsil w=2u l=256.7u
xr1_97 r1_96 r1_97 vss rsil w=2u l=256.7u
xr1_98 r1_97 r1_98 vss rsil w=2u l=256.7u
xr1_99 r1_98 r1_99 vss rsil w=2u l=256.7u
xr1_100 r1_99 r1_100 vss rsil w=2u l=256.7u
xr1_101 r1_100 r1_101 vss rsil w=2u l=256.7u
xr1_102 r1_101 r1_102 vss rsil w=2u l=256.7u
xr1_103 r1_102 r1_103 vss rsil w=2u l=256.7u
xr1_104 r1_103 r1_104 vss rsil w=2u l=256.7u
xr1_105 r1_104 r1_105 vss rsil w=2u l=256.7u
xr1_106 r1_105 r1_106 vss rsil w=2u l=256.7u
xr1_107 r1_106 r1_107 vss rsil w=2u l=256.7u
xr1_108 r1_107 r1_108 vss rsil w=2u l=256.7u
xr1_109 r1_108 r1_109 vss rsil w=2u l=256.7u
xr1_110 r1_109 r1_110 vss rsil w=2u l=256.7u
xr1_111 r1_110 r1_111 vss rsil w=2u l=256.7u
xr1_112 r1_111 r1_112 vss rsil w=2u l=256.7u
xr1_113 r1_112 r1_113 vss rsil w=2u l=256.7u
xr1_114 r1_113 r1_114 vss rsil w=2u l=256.7u
xr1_115 r1_114 r1_115 vss rsil w=2u l=256.7u
xr1_116 r1_115 r1_116 vss rsil w=2u l=256.7u
xr1_117 r1_116 r1_117 vss rsil w=2u l=256.7u
xr1_118 r1_117 r1_118 vss rsil w=2u l=256.7u
xr1_119 r1_118 r1_119 vss rsil w=2u l=256.7u
xr1_120 r1_119 r1_120 vss rsil w=2u l=256.7u
xr1_121 r1_120 r1_121 vss rsil w=2u l=256.7u
xr1_122 r1_121 r1_122 vss rsil w=2u l=256.7u
xr1_123 r1_122 r1_123 vss rsil w=2u l=256.7u
xr1_124 r1_123 r1_124 vss rsil w=2u l=256.7u
xr1_125 r1_124 r1_125 vss rsil w=2u l=256.7u
xr1_126 r1_125 vss vss rsil w=2u l=256.7u
xr2_0 b r2_0 vss rsil w=2u l=256.7u
xr2_1 r2_0 r2_1 vss rsil w=2u l=256.7u
xr2_2 r2_1 r2_2 vss rsil w=2u l=256.7u
xr2_3 r2_2 r2_3 vss rsil w=2u l=256.7u
xr2_4 r2_3 r2_4 vss rsil w=2u l=256.7u
xr2_5 r2_4 r2_5 vss rsil w=2u l=256.7u
xr2_6 r2_5 r2_6 vss rsil w=2u l=256.7u
xr2_7 r2_6 r2_7 vss rsil w=2u l=256.7u
xr2_8 r2_7 r2_8 vss rsil w=2u l=256.7u
xr2_9 r2_8 r2_9 vss rsil w=2u l=256.7u
xr2_10 r2_9 r2_10 vss rsil w=2u l=256.7u
xr2_11 r2_10 r2_11 vss rsil w=2u l=256.7u
xr2_12 r2_11 r2_12 vss rsil w=2u l=256.7u
xr2_13 r2_12 r2_13 vss rsil w=2u l=256.7u
xr2_14 r2_13 r2_14 vss rsil w=2u l=256.7u
xr2_15 r2_14 r2_15 vss rsil w=2u l=256.7u
xr2_16 r2_15 r2_16 vss rsil w=2u l=256.7u
xr2_17 r2_16 r2_17 vss rsil w=2u l=256.7u
xr2_18 r2_17 r2_18 vss rsil w=2u l=256.7u
xr2_19 r2_18 r2_19 vss rsil w=2u l=256.7u
xr2_20 r2_19 r2_20 vss rsil w=2u l=256.7u
xr2_21 r2_20 r2_21 vss rsil w=2u l=256.7u
xr2_22 r2_21 r2_22 vss rsil w=2u l=256.7u
xr2_23 r2_22 r2_23 vss rsil w=2u l=256.7u
xr2_24 r2_23 r2_24 vss rsil w=2u l=256.7u
xr2_25 r2_24 r2_25 vss rsil w=2u l=256.7u
xr2_26 r2_25 r2_26 vss rsil w=2u l=256.7u
xr2_27 r2_26 r2_27 vss rsil w=2u l=256.7u
xr2_28 r2_27 r2_28 vss rsil w=2u l=256.7u
xr2_29 r2_28 r2_29 vss rsil w=2u l=256.7u
xr2_30 r2_29 r2_30 vss rsil w=2u l=256.7u
xr2_31 r2_30 r2_31 vss rsil w=2u l=256.7u
xr2_32 r2_31 r2_32 vss rsil w=2u l=256.7u
xr2_33 r2_32 r2_33 vss rsil w=2u l=256.7u
xr2_34 r2_33 r2_34 vss rsil w=2u l=256.7u
xr2_35 r2_34 r2_35 vss rsil w=2u l=256.7u
xr2_36 r2_35 r2_36 vss rsil w=2u l=256.7u
xr2_37 r2_36 r2_37 vss rsil w=2u l=256.7u
xr2_38 r2_37 r2_38 vss rsil w=2u l=256.7u
xr2_39 r2_38 r2_39 vss rsil w=2u l=256.7u
xr2_40 r2_39 r2_40 vss rsil w=2u l=256.7u
xr2_41 r2_40 r2_41 vss rsil w=2u l=256.7u
xr2_42 r2_41 r2_42 vss rsil w=2u l=256.7u
xr2_43 r2_42 r2_43 vss rsil w=2u l=256.7u
xr2_44 r2_43 r2_44 vss rsil w=2u l=256.7u
xr2_45 r2_44 r2_45 vss rsil w=2u l=256.7u
xr2_46 r2_45 r2_46 vss rsil w=2u l=256.7u
xr2_47 r2_46 r2_47 vss rsil w=2u l=256.7u
xr2_48 r2_47 r2_48 vss rsil w=2u l=256.7u
xr2_49 r2_48 r2_49 vss rsil w=2u l=256.7u
xr2_50 r2_49 r2_50 vss rsil w=2u l=256.7u
xr2_51 r2_50 r2_51 vss rsil w=2u l=256.7u
xr2_52 r2_51 r2_52 vss rsil w=2u l=256.7u
xr2_53 r2_52 r2_53 vss rsil w=2u l=256.7u
xr2_54 r2_53 r2_54 vss rsil w=2u l=256.7u
xr2_55 r2_54 r2_55 vss rsil w=2u l=256.7u
xr2_56 r2_55 r2_56 vss rsil w=2u l=256.7u
xr2_57 r2_56 r2_57 vss rsil w=2u l=256.7u
xr2_58 r2_57 r2_58 vss rsil w=2u l=256.7u
xr2_59 r2_58 r2_59 vss rsil w=2u l=256.7u
xr2_60 r2_59 r2_60 vss rsil w=2u l=256.7u
xr2_61 r2_60 r2_61 vss rsil w=2u l=256.7u
xr2_62 r2_61 r2_62 vss rsil w=2u l=256.7u
xr2_63 r2_62 r2_63 vss rsil w=2u l=256.7u
xr2_64 r2_63 r2_64 vss rsil w=2u l=256.7u
xr2_65 r2_64 r2_65 vss rsil w=2u l=256.7u
xr2_66 r2_65 r2_66 vss rsil w=2u l=256.7u
xr2_67 r2_66 r2_67 vss rsil w=2u l=256.7u
xr2_68 r2_67 r2_68 vss rsil w=2u l=256.7u
xr2_69 r2_68 r2_69 vss rsil w=2u l=256.7u
xr2_70 r2_69 r2_70 vss rsil w=2u l=256.7u
xr2_71 r2_70 r2_71 vss rsil w=2u l=256.7u
xr2_72 r2_71 r2_72 vss rsil w=2u l=256.7u
xr2_73 r2_72 r2_73 vss rsil w=2u l=256.7u
xr2_74 r2_73 r2_74 vss rsil w=2u l=256.7u
xr2_75 r2_74 r2_75 vss rsil w=2u l=256.7u
xr2_76 r2_75 r2_76 vss rsil w=2u l=256.7u
xr2_77 r2_76 r2_77 vss rsil w=2u l=256.7u
xr2_78 r2_77 r2_78 vss rsil w=2u l=256.7u
xr2_79 r2_78 r2_79 vss rsil w=2u l=256.7u
xr2_80 r2_79 r2_80 vss rsil w=2u l=256.7u
xr2_81 r2_80 r2_81 vss rsil w=2u l=256.7u
xr2_82 r2_81 r2_82 vss rsil w=2u l=256.7u
xr2_83 r2_82 r2_83 vss rsil w=2u l=256.7u
xr2_84 r2_83 r2_84 vss rsil w=2u l=256.7u
xr2_85 r2_84 r2_85 vss rsil w=2u l=256.7u
xr2_86 r2_85 r2_86 vss rsil w=2u l=256.7u
xr2_87 r2_86 r2_87 vss rsil w=2u l=256.7u
xr2_88 r2_87 r2_88 vss rsil w=2u l=256.7u
xr2_89 r2_88 r2_89 vss rsil w=2u l=256.7u
xr2_90 r2_89 r2_90 vss rsil w=2u l=256.7u
xr2_91 r2_90 r2_91 vss rsil w=2u l=256.7u
xr2_92 r2_91 r2_92 vss rsil w=2u l=256.7u
xr2_93 r2_92 r2_93 vss rsil w=2u l=256.7u
xr2_94 r2_93 r2_94 vss rsil w=2u l=256.7u
xr2_95 r2_94 r2_95 vss rsil w=2u l=256.7u
xr2_96 r2_95 r2_96 vss rsil w=2u l=256.7u
xr2_97 r2_96 r2_97 vss rsil w=2u l=256.7u
xr2_98 r2_97 r2_98 vss rsil w=2u l=256.7u
xr2_99 r2_98 r2_99 vss rsil w=2u l=256.7u
xr2_100 r2_99 r2_100 vss rsil w=2u l=256.7u
xr2_101 r2_100 r2_101 vss rsil w=2u l=256.7u
xr2_102 r2_101 r2_102 vss rsil w=2u l=256.7u
xr2_103 r2_102 r2_103 vss rsil w=2u l=256.7u
xr2_104 r2_103 r2_104 vss rsil w=2u l=256.7u
xr2_105 r2_104 r2_105 vss rsil w=2u l=256.7u
xr2_106 r2_105 r2_106 vss rsil w=2u l=256.7u
xr2_107 r2_106 r2_107 vss rsil w=2u l=256.7u
xr2_108 r2_107 r2_108 vss rsil w=2u l=256.7u
xr2_109 r2_108 r2_109 vss rsil w=2u l=256.7u
xr2_110 r2_109 r2_110 vss rsil w=2u l=256.7u
xr2_111 r2_110 r2_111 vss rsil w=2u l=256.7u
xr2_112 r2_111 r2_112 vss rsil w=2u l=256.7u
xr2_113 r2_112 r2_113 vss rsil w=2u l=256.7u
xr2_114 r2_113 r2_114 vss rsil w=2u l=256.7u
xr2_115 r2_114 r2_115 vss rsil w=2u l=256.7u
xr2_116 r2_115 r2_116 vss rsil w=2u l=256.7u
xr2_117 r2_116 r2_117 vss rsil w=2u l=256.7u
xr2_118 r2_117 r2_118 vss rsil w=2u l=256.7u
xr2_119 r2_118 r2_119 vss rsil w=2u l=256.7u
xr2_120 r2_119 r2_120 vss rsil w=2u l=256.7u
xr2_121 r2_120 r2_121 vss rsil w=2u l=256.7u
xr2_122 r2_121 r2_122 vss rsil w=2u l=256.7u
xr2_123 r2_122 r2_123 vss rsil w=2u l=256.7u
xr2_124 r2_123 r2_124 vss rsil w=2u l=256.7u
xr2_125 r2_124 r2_125 vss rsil w=2u l=256.7u
xr2_126 r2_125 vss vss rsil w=2u l=256.7u

* FIXED PART OF R0, 15 UNITS (13.39 kohm, the value at R0 code 0)
* Code 128 then gives 16.15 kohm, which puts the inflection near 40 C at typical.
xr0_0 f r0_0 vss rsil w=2u l=253.7u
xr0_1 r0_0 r0_1 vss rsil w=2u l=253.7u
xr0_2 r0_1 r0_2 vss rsil w=2u l=253.7u
xr0_3 r0_2 r0_3 vss rsil w=2u l=253.7u
xr0_4 r0_3 r0_4 vss rsil w=2u l=253.7u
xr0_5 r0_4 r0_5 vss rsil w=2u l=253.7u
xr0_6 r0_5 r0_6 vss rsil w=2u l=253.7u
xr0_7 r0_6 r0_7 vss rsil w=2u l=253.7u
xr0_8 r0_7 r0_8 vss rsil w=2u l=253.7u
xr0_9 r0_8 r0_9 vss rsil w=2u l=253.7u
xr0_10 r0_9 r0_10 vss rsil w=2u l=253.7u
xr0_11 r0_10 r0_11 vss rsil w=2u l=253.7u
xr0_12 r0_11 r0_12 vss rsil w=2u l=253.7u
xr0_13 r0_12 r0_13 vss rsil w=2u l=253.7u
xr0_14 r0_13 e2 vss rsil w=2u l=253.7u
* ESTIMATED WIRE LOADS
* 2 fF of wiring on every inner node of the mirror, amplifier and start-up loops, so that no node of
* a regenerating loop is left without capacitance in a supply-ramp transient.
xw_na na vss cparasitic c=2f
xw_pcas pcas vss cparasitic c=2f
xw_nb nb vss cparasitic c=2f
xw_nt nt vss cparasitic c=2f
xw_no no vss cparasitic c=2f
xw_nn nn vss cparasitic c=2f

.ends bg_core
