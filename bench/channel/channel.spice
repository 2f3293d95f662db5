* =============================================================================
* channel.spice : coupled package trace, DQ and DQS
* =============================================================================
* Written by bench/channel/gen_channel.py, which holds the targets. Change
* them there and rerun it, because a test compares this file with its output.
* DQ is 12.000 mm in 40 sections and DQS 9.839 mm in 32.
* Pad capacitance is not part of the ladder.

* =============================================================================
* DQ: aggressor a1, victim v, aggressor a2
* =============================================================================
.subckt channel_dq_series a1 v a2 a1o vo a2o
Ra1 a1 a1r 0.0375
La1 a1r a1s0 7.03937e-11
Ra1s0 a1s0 a1s1 0.0648189
La1s0 a1s0 a1s1 5.15813e-10
Ra1s1 a1s1 a1s2 0.0973541
La1s1 a1s1 a1s2 1.2912e-10
Ra1s2 a1s2 a1s3 0.235338
La1s2 a1s2 a1s3 5.20212e-11
Ra1s3 a1s3 a1s4 0.558571
La1s3 a1s3 a1s4 2.05785e-11
Ra1s4 a1s4 a1o 1.63914
La1s4 a1s4 a1o 1.00647e-11
Rv v vr 0.0375
Lv vr vs0 7.03937e-11
Rvs0 vs0 vs1 0.0648189
Lvs0 vs0 vs1 5.15813e-10
Rvs1 vs1 vs2 0.0973541
Lvs1 vs1 vs2 1.2912e-10
Rvs2 vs2 vs3 0.235338
Lvs2 vs2 vs3 5.20212e-11
Rvs3 vs3 vs4 0.558571
Lvs3 vs3 vs4 2.05785e-11
Rvs4 vs4 vo 1.63914
Lvs4 vs4 vo 1.00647e-11
Ra2 a2 a2r 0.0375
La2 a2r a2s0 7.03937e-11
Ra2s0 a2s0 a2s1 0.0648189
La2s0 a2s0 a2s1 5.15813e-10
Ra2s1 a2s1 a2s2 0.0973541
La2s1 a2s1 a2s2 1.2912e-10
Ra2s2 a2s2 a2s3 0.235338
La2s2 a2s2 a2s3 5.20212e-11
Ra2s3 a2s3 a2s4 0.558571
La2s3 a2s3 a2s4 2.05785e-11
Ra2s4 a2s4 a2o 1.63914
La2s4 a2s4 a2o 1.00647e-11
Ka1v La1 Lv 0.113313
Kva2 Lv La2 0.113313
Ka1a2 La1 La2 0
.ends channel_dq_series

.subckt channel_dq_shunt a1 v a2 vss weight=1
Ca1 a1 vss {5.21814e-14*weight}
Ra1d0 a1 a1d0 {128150/weight}
Ca1d0 a1d0 vss {2.48389e-15*weight}
Ra1d1 a1 a1d1 {34472/weight}
Ca1d1 a1d1 vss {1.84677e-15*weight}
Ra1d2 a1 a1d2 {7041.85/weight}
Ca1d2 a1d2 vss {1.8081e-15*weight}
Ra1d3 a1 a1d3 {1001.14/weight}
Ca1d3 a1d3 vss {2.54357e-15*weight}
Cv v vss {5.03451e-14*weight}
Rvd0 v vd0 {128150/weight}
Cvd0 vd0 vss {2.48389e-15*weight}
Rvd1 v vd1 {34472/weight}
Cvd1 vd1 vss {1.84677e-15*weight}
Rvd2 v vd2 {7041.85/weight}
Cvd2 vd2 vss {1.8081e-15*weight}
Rvd3 v vd3 {1001.14/weight}
Cvd3 vd3 vss {2.54357e-15*weight}
Ca2 a2 vss {5.21814e-14*weight}
Ra2d0 a2 a2d0 {128150/weight}
Ca2d0 a2d0 vss {2.48389e-15*weight}
Ra2d1 a2 a2d1 {34472/weight}
Ca2d1 a2d1 vss {1.84677e-15*weight}
Ra2d2 a2 a2d2 {7041.85/weight}
Ca2d2 a2d2 vss {1.8081e-15*weight}
Ra2d3 a2 a2d3 {1001.14/weight}
Ca2d3 a2d3 vss {2.54357e-15*weight}
Ca1v a1 v {1.83627e-15*weight}
Cva2 v a2 {1.83627e-15*weight}
.ends channel_dq_shunt

.subckt channel_dq a1_in v_in a2_in a1_out v_out a2_out vss
Xshunt0 a1_in v_in a2_in vss channel_dq_shunt weight=0.5
Xseries0 a1_in v_in a2_in a1_1 v_1 a2_1 channel_dq_series
Xshunt1 a1_1 v_1 a2_1 vss channel_dq_shunt
Xseries1 a1_1 v_1 a2_1 a1_2 v_2 a2_2 channel_dq_series
Xshunt2 a1_2 v_2 a2_2 vss channel_dq_shunt
Xseries2 a1_2 v_2 a2_2 a1_3 v_3 a2_3 channel_dq_series
Xshunt3 a1_3 v_3 a2_3 vss channel_dq_shunt
Xseries3 a1_3 v_3 a2_3 a1_4 v_4 a2_4 channel_dq_series
Xshunt4 a1_4 v_4 a2_4 vss channel_dq_shunt
Xseries4 a1_4 v_4 a2_4 a1_5 v_5 a2_5 channel_dq_series
Xshunt5 a1_5 v_5 a2_5 vss channel_dq_shunt
Xseries5 a1_5 v_5 a2_5 a1_6 v_6 a2_6 channel_dq_series
Xshunt6 a1_6 v_6 a2_6 vss channel_dq_shunt
Xseries6 a1_6 v_6 a2_6 a1_7 v_7 a2_7 channel_dq_series
Xshunt7 a1_7 v_7 a2_7 vss channel_dq_shunt
Xseries7 a1_7 v_7 a2_7 a1_8 v_8 a2_8 channel_dq_series
Xshunt8 a1_8 v_8 a2_8 vss channel_dq_shunt
Xseries8 a1_8 v_8 a2_8 a1_9 v_9 a2_9 channel_dq_series
Xshunt9 a1_9 v_9 a2_9 vss channel_dq_shunt
Xseries9 a1_9 v_9 a2_9 a1_10 v_10 a2_10 channel_dq_series
Xshunt10 a1_10 v_10 a2_10 vss channel_dq_shunt
Xseries10 a1_10 v_10 a2_10 a1_11 v_11 a2_11 channel_dq_series
Xshunt11 a1_11 v_11 a2_11 vss channel_dq_shunt
Xseries11 a1_11 v_11 a2_11 a1_12 v_12 a2_12 channel_dq_series
Xshunt12 a1_12 v_12 a2_12 vss channel_dq_shunt
Xseries12 a1_12 v_12 a2_12 a1_13 v_13 a2_13 channel_dq_series
Xshunt13 a1_13 v_13 a2_13 vss channel_dq_shunt
Xseries13 a1_13 v_13 a2_13 a1_14 v_14 a2_14 channel_dq_series
Xshunt14 a1_14 v_14 a2_14 vss channel_dq_shunt
Xseries14 a1_14 v_14 a2_14 a1_15 v_15 a2_15 channel_dq_series
Xshunt15 a1_15 v_15 a2_15 vss channel_dq_shunt
Xseries15 a1_15 v_15 a2_15 a1_16 v_16 a2_16 channel_dq_series
Xshunt16 a1_16 v_16 a2_16 vss channel_dq_shunt
Xseries16 a1_16 v_16 a2_16 a1_17 v_17 a2_17 channel_dq_series
Xshunt17 a1_17 v_17 a2_17 vss channel_dq_shunt
Xseries17 a1_17 v_17 a2_17 a1_18 v_18 a2_18 channel_dq_series
Xshunt18 a1_18 v_18 a2_18 vss channel_dq_shunt
Xseries18 a1_18 v_18 a2_18 a1_19 v_19 a2_19 channel_dq_series
Xshunt19 a1_19 v_19 a2_19 vss channel_dq_shunt
Xseries19 a1_19 v_19 a2_19 a1_20 v_20 a2_20 channel_dq_series
Xshunt20 a1_20 v_20 a2_20 vss channel_dq_shunt
Xseries20 a1_20 v_20 a2_20 a1_21 v_21 a2_21 channel_dq_series
Xshunt21 a1_21 v_21 a2_21 vss channel_dq_shunt
Xseries21 a1_21 v_21 a2_21 a1_22 v_22 a2_22 channel_dq_series
Xshunt22 a1_22 v_22 a2_22 vss channel_dq_shunt
Xseries22 a1_22 v_22 a2_22 a1_23 v_23 a2_23 channel_dq_series
Xshunt23 a1_23 v_23 a2_23 vss channel_dq_shunt
Xseries23 a1_23 v_23 a2_23 a1_24 v_24 a2_24 channel_dq_series
Xshunt24 a1_24 v_24 a2_24 vss channel_dq_shunt
Xseries24 a1_24 v_24 a2_24 a1_25 v_25 a2_25 channel_dq_series
Xshunt25 a1_25 v_25 a2_25 vss channel_dq_shunt
Xseries25 a1_25 v_25 a2_25 a1_26 v_26 a2_26 channel_dq_series
Xshunt26 a1_26 v_26 a2_26 vss channel_dq_shunt
Xseries26 a1_26 v_26 a2_26 a1_27 v_27 a2_27 channel_dq_series
Xshunt27 a1_27 v_27 a2_27 vss channel_dq_shunt
Xseries27 a1_27 v_27 a2_27 a1_28 v_28 a2_28 channel_dq_series
Xshunt28 a1_28 v_28 a2_28 vss channel_dq_shunt
Xseries28 a1_28 v_28 a2_28 a1_29 v_29 a2_29 channel_dq_series
Xshunt29 a1_29 v_29 a2_29 vss channel_dq_shunt
Xseries29 a1_29 v_29 a2_29 a1_30 v_30 a2_30 channel_dq_series
Xshunt30 a1_30 v_30 a2_30 vss channel_dq_shunt
Xseries30 a1_30 v_30 a2_30 a1_31 v_31 a2_31 channel_dq_series
Xshunt31 a1_31 v_31 a2_31 vss channel_dq_shunt
Xseries31 a1_31 v_31 a2_31 a1_32 v_32 a2_32 channel_dq_series
Xshunt32 a1_32 v_32 a2_32 vss channel_dq_shunt
Xseries32 a1_32 v_32 a2_32 a1_33 v_33 a2_33 channel_dq_series
Xshunt33 a1_33 v_33 a2_33 vss channel_dq_shunt
Xseries33 a1_33 v_33 a2_33 a1_34 v_34 a2_34 channel_dq_series
Xshunt34 a1_34 v_34 a2_34 vss channel_dq_shunt
Xseries34 a1_34 v_34 a2_34 a1_35 v_35 a2_35 channel_dq_series
Xshunt35 a1_35 v_35 a2_35 vss channel_dq_shunt
Xseries35 a1_35 v_35 a2_35 a1_36 v_36 a2_36 channel_dq_series
Xshunt36 a1_36 v_36 a2_36 vss channel_dq_shunt
Xseries36 a1_36 v_36 a2_36 a1_37 v_37 a2_37 channel_dq_series
Xshunt37 a1_37 v_37 a2_37 vss channel_dq_shunt
Xseries37 a1_37 v_37 a2_37 a1_38 v_38 a2_38 channel_dq_series
Xshunt38 a1_38 v_38 a2_38 vss channel_dq_shunt
Xseries38 a1_38 v_38 a2_38 a1_39 v_39 a2_39 channel_dq_series
Xshunt39 a1_39 v_39 a2_39 vss channel_dq_shunt
Xseries39 a1_39 v_39 a2_39 a1_out v_out a2_out channel_dq_series
Xshunt40 a1_out v_out a2_out vss channel_dq_shunt weight=0.5
.ends channel_dq

* =============================================================================
* DQS: true t, complement c
* =============================================================================
.subckt channel_dqs_series t c to co
Rt t tr 0.0384352
Lt tr ts0 7.21492e-11
Rts0 ts0 ts1 0.0664354
Lts0 ts0 ts1 5.28676e-10
Rts1 ts1 ts2 0.099782
Lts1 ts1 ts2 1.3234e-10
Rts2 ts2 ts3 0.241207
Lts2 ts2 ts3 5.33185e-11
Rts3 ts3 ts4 0.572501
Lts3 ts3 ts4 2.10917e-11
Rts4 ts4 to 1.68002
Lts4 ts4 to 1.03157e-11
Rc c cr 0.0384352
Lc cr cs0 7.21492e-11
Rcs0 cs0 cs1 0.0664354
Lcs0 cs0 cs1 5.28676e-10
Rcs1 cs1 cs2 0.099782
Lcs1 cs1 cs2 1.3234e-10
Rcs2 cs2 cs3 0.241207
Lcs2 cs2 cs3 5.33185e-11
Rcs3 cs3 cs4 0.572501
Lcs3 cs3 cs4 2.10917e-11
Rcs4 cs4 co 1.68002
Lcs4 cs4 co 1.03157e-11
Ktc Lt Lc 0.113313
.ends channel_dqs_series

.subckt channel_dqs_shunt t c vss weight=1
Ct t vss {5.34827e-14*weight}
Rtd0 t td0 {125032/weight}
Ctd0 td0 vss {2.54584e-15*weight}
Rtd1 t td1 {33633.3/weight}
Ctd1 td1 vss {1.89283e-15*weight}
Rtd2 t td2 {6870.51/weight}
Ctd2 td2 vss {1.85319e-15*weight}
Rtd3 t td3 {976.785/weight}
Ctd3 td3 vss {2.607e-15*weight}
Cc c vss {5.34827e-14*weight}
Rcd0 c cd0 {125032/weight}
Ccd0 cd0 vss {2.54584e-15*weight}
Rcd1 c cd1 {33633.3/weight}
Ccd1 cd1 vss {1.89283e-15*weight}
Rcd2 c cd2 {6870.51/weight}
Ccd2 cd2 vss {1.85319e-15*weight}
Rcd3 c cd3 {976.785/weight}
Ccd3 cd3 vss {2.607e-15*weight}
Ctc t c {1.88207e-15*weight}
.ends channel_dqs_shunt

.subckt channel_dqs t_in c_in t_out c_out vss
Xshunt0 t_in c_in vss channel_dqs_shunt weight=0.5
Xseries0 t_in c_in t_1 c_1 channel_dqs_series
Xshunt1 t_1 c_1 vss channel_dqs_shunt
Xseries1 t_1 c_1 t_2 c_2 channel_dqs_series
Xshunt2 t_2 c_2 vss channel_dqs_shunt
Xseries2 t_2 c_2 t_3 c_3 channel_dqs_series
Xshunt3 t_3 c_3 vss channel_dqs_shunt
Xseries3 t_3 c_3 t_4 c_4 channel_dqs_series
Xshunt4 t_4 c_4 vss channel_dqs_shunt
Xseries4 t_4 c_4 t_5 c_5 channel_dqs_series
Xshunt5 t_5 c_5 vss channel_dqs_shunt
Xseries5 t_5 c_5 t_6 c_6 channel_dqs_series
Xshunt6 t_6 c_6 vss channel_dqs_shunt
Xseries6 t_6 c_6 t_7 c_7 channel_dqs_series
Xshunt7 t_7 c_7 vss channel_dqs_shunt
Xseries7 t_7 c_7 t_8 c_8 channel_dqs_series
Xshunt8 t_8 c_8 vss channel_dqs_shunt
Xseries8 t_8 c_8 t_9 c_9 channel_dqs_series
Xshunt9 t_9 c_9 vss channel_dqs_shunt
Xseries9 t_9 c_9 t_10 c_10 channel_dqs_series
Xshunt10 t_10 c_10 vss channel_dqs_shunt
Xseries10 t_10 c_10 t_11 c_11 channel_dqs_series
Xshunt11 t_11 c_11 vss channel_dqs_shunt
Xseries11 t_11 c_11 t_12 c_12 channel_dqs_series
Xshunt12 t_12 c_12 vss channel_dqs_shunt
Xseries12 t_12 c_12 t_13 c_13 channel_dqs_series
Xshunt13 t_13 c_13 vss channel_dqs_shunt
Xseries13 t_13 c_13 t_14 c_14 channel_dqs_series
Xshunt14 t_14 c_14 vss channel_dqs_shunt
Xseries14 t_14 c_14 t_15 c_15 channel_dqs_series
Xshunt15 t_15 c_15 vss channel_dqs_shunt
Xseries15 t_15 c_15 t_16 c_16 channel_dqs_series
Xshunt16 t_16 c_16 vss channel_dqs_shunt
Xseries16 t_16 c_16 t_17 c_17 channel_dqs_series
Xshunt17 t_17 c_17 vss channel_dqs_shunt
Xseries17 t_17 c_17 t_18 c_18 channel_dqs_series
Xshunt18 t_18 c_18 vss channel_dqs_shunt
Xseries18 t_18 c_18 t_19 c_19 channel_dqs_series
Xshunt19 t_19 c_19 vss channel_dqs_shunt
Xseries19 t_19 c_19 t_20 c_20 channel_dqs_series
Xshunt20 t_20 c_20 vss channel_dqs_shunt
Xseries20 t_20 c_20 t_21 c_21 channel_dqs_series
Xshunt21 t_21 c_21 vss channel_dqs_shunt
Xseries21 t_21 c_21 t_22 c_22 channel_dqs_series
Xshunt22 t_22 c_22 vss channel_dqs_shunt
Xseries22 t_22 c_22 t_23 c_23 channel_dqs_series
Xshunt23 t_23 c_23 vss channel_dqs_shunt
Xseries23 t_23 c_23 t_24 c_24 channel_dqs_series
Xshunt24 t_24 c_24 vss channel_dqs_shunt
Xseries24 t_24 c_24 t_25 c_25 channel_dqs_series
Xshunt25 t_25 c_25 vss channel_dqs_shunt
Xseries25 t_25 c_25 t_26 c_26 channel_dqs_series
Xshunt26 t_26 c_26 vss channel_dqs_shunt
Xseries26 t_26 c_26 t_27 c_27 channel_dqs_series
Xshunt27 t_27 c_27 vss channel_dqs_shunt
Xseries27 t_27 c_27 t_28 c_28 channel_dqs_series
Xshunt28 t_28 c_28 vss channel_dqs_shunt
Xseries28 t_28 c_28 t_29 c_29 channel_dqs_series
Xshunt29 t_29 c_29 vss channel_dqs_shunt
Xseries29 t_29 c_29 t_30 c_30 channel_dqs_series
Xshunt30 t_30 c_30 vss channel_dqs_shunt
Xseries30 t_30 c_30 t_31 c_31 channel_dqs_series
Xshunt31 t_31 c_31 vss channel_dqs_shunt
Xseries31 t_31 c_31 t_out c_out channel_dqs_series
Xshunt32 t_out c_out vss channel_dqs_shunt weight=0.5
.ends channel_dqs
