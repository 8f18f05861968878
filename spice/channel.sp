* ------------------------------------------------------------------------------
* channel.sp               coupled channel subcircuit, generated
* ------------------------------------------------------------------------------
* Generated from model/channel.py by `python3 spice/gen_channel.py` (make channel).
* Edit the model and run the generator again; never edit this file.
* 490 elements. Nothing in it scales with corner.

.subckt channel vp vn rp rn a1p a1n a2p a2n

* host trace, 3 lumps of 84.5 mm
Ta1n_1 a1n 0 a1n_t1 0 Z0=50 TD=2.81705e-10 REL=10
La1n_00c a1n_t1 a1n_00c 1.37008e-10
Ca1n_00c a1n_00c 0 2.74017e-14
Ra1n_00dc a1n_00c a1n_00a0 0.908442
Ra1n_00g a1n_00m 0 2751.96
Ra1n_00a0 a1n_00a0 a1n_00a1 1.75675
La1n_00a0 a1n_00a0 a1n_00a1 1.46715e-09
Ra1n_00a1 a1n_00a1 a1n_00a2 9.07209
La1n_00a1 a1n_00a1 a1n_00a2 4.96487e-10
Ra1n_00a2 a1n_00a2 a1n_00m 80.0759
La1n_00a2 a1n_00a2 a1n_00m 3.13022e-10
Ra1n_00b0 a1n_00m a1n_00b1 1.75675
La1n_00b0 a1n_00m a1n_00b1 1.46715e-09
Ra1n_00b1 a1n_00b1 a1n_00b2 9.07209
La1n_00b1 a1n_00b1 a1n_00b2 4.96487e-10
Ra1n_00b2 a1n_00b2 a1n_00o 80.0759
La1n_00b2 a1n_00b2 a1n_00o 3.13022e-10
Ra1n_00g0 a1n_00m a1n_00g0 711.542
Ca1n_00g0 a1n_00g0 0 1.17372e-12
Ra1n_00g1 a1n_00m a1n_00g1 137.785
Ca1n_00g1 a1n_00g1 0 3.9719e-13
Ra1n_00g2 a1n_00m a1n_00g2 15.6102
Ca1n_00g2 a1n_00g2 0 2.50417e-13
Tvp_1 vp 0 vp_t1 0 Z0=50 TD=2.81705e-10 REL=10
Lvp_00c vp_t1 vp_00c 1.37008e-10
Cvp_00c vp_00c 0 2.74017e-14
Rvp_00dc vp_00c vp_00a0 0.908442
Rvp_00g vp_00m 0 2751.96
Rvp_00a0 vp_00a0 vp_00a1 1.75675
Lvp_00a0 vp_00a0 vp_00a1 1.46715e-09
Rvp_00a1 vp_00a1 vp_00a2 9.07209
Lvp_00a1 vp_00a1 vp_00a2 4.96487e-10
Rvp_00a2 vp_00a2 vp_00m 80.0759
Lvp_00a2 vp_00a2 vp_00m 3.13022e-10
Rvp_00b0 vp_00m vp_00b1 1.75675
Lvp_00b0 vp_00m vp_00b1 1.46715e-09
Rvp_00b1 vp_00b1 vp_00b2 9.07209
Lvp_00b1 vp_00b1 vp_00b2 4.96487e-10
Rvp_00b2 vp_00b2 vp_00o 80.0759
Lvp_00b2 vp_00b2 vp_00o 3.13022e-10
Rvp_00g0 vp_00m vp_00g0 711.542
Cvp_00g0 vp_00g0 0 1.17372e-12
Rvp_00g1 vp_00m vp_00g1 137.785
Cvp_00g1 vp_00g1 0 3.9719e-13
Rvp_00g2 vp_00m vp_00g2 15.6102
Cvp_00g2 vp_00g2 0 2.50417e-13
Tvn_1 vn 0 vn_t1 0 Z0=50 TD=2.81759e-10 REL=10
Lvn_00c vn_t1 vn_00c 1.3163e-10
Cvn_00c vn_00c 0 2.6326e-14
Rvn_00dc vn_00c vn_00a0 0.908442
Rvn_00g vn_00m 0 2751.96
Rvn_00a0 vn_00a0 vn_00a1 1.75675
Lvn_00a0 vn_00a0 vn_00a1 1.46715e-09
Rvn_00a1 vn_00a1 vn_00a2 9.07209
Lvn_00a1 vn_00a1 vn_00a2 4.96487e-10
Rvn_00a2 vn_00a2 vn_00m 80.0759
Lvn_00a2 vn_00a2 vn_00m 3.13022e-10
Rvn_00b0 vn_00m vn_00b1 1.75675
Lvn_00b0 vn_00m vn_00b1 1.46715e-09
Rvn_00b1 vn_00b1 vn_00b2 9.07209
Lvn_00b1 vn_00b1 vn_00b2 4.96487e-10
Rvn_00b2 vn_00b2 vn_00o 80.0759
Lvn_00b2 vn_00b2 vn_00o 3.13022e-10
Rvn_00g0 vn_00m vn_00g0 711.542
Cvn_00g0 vn_00g0 0 1.17372e-12
Rvn_00g1 vn_00m vn_00g1 137.785
Cvn_00g1 vn_00g1 0 3.9719e-13
Rvn_00g2 vn_00m vn_00g2 15.6102
Cvn_00g2 vn_00g2 0 2.50417e-13
Ta2p_1 a2p 0 a2p_t1 0 Z0=50 TD=2.81759e-10 REL=10
La2p_00c a2p_t1 a2p_00c 1.3163e-10
Ca2p_00c a2p_00c 0 2.6326e-14
Ra2p_00dc a2p_00c a2p_00a0 0.908442
Ra2p_00g a2p_00m 0 2751.96
Ra2p_00a0 a2p_00a0 a2p_00a1 1.75675
La2p_00a0 a2p_00a0 a2p_00a1 1.46715e-09
Ra2p_00a1 a2p_00a1 a2p_00a2 9.07209
La2p_00a1 a2p_00a1 a2p_00a2 4.96487e-10
Ra2p_00a2 a2p_00a2 a2p_00m 80.0759
La2p_00a2 a2p_00a2 a2p_00m 3.13022e-10
Ra2p_00b0 a2p_00m a2p_00b1 1.75675
La2p_00b0 a2p_00m a2p_00b1 1.46715e-09
Ra2p_00b1 a2p_00b1 a2p_00b2 9.07209
La2p_00b1 a2p_00b1 a2p_00b2 4.96487e-10
Ra2p_00b2 a2p_00b2 a2p_00o 80.0759
La2p_00b2 a2p_00b2 a2p_00o 3.13022e-10
Ra2p_00g0 a2p_00m a2p_00g0 711.542
Ca2p_00g0 a2p_00g0 0 1.17372e-12
Ra2p_00g1 a2p_00m a2p_00g1 137.785
Ca2p_00g1 a2p_00g1 0 3.9719e-13
Ra2p_00g2 a2p_00m a2p_00g2 15.6102
Ca2p_00g2 a2p_00g2 0 2.50417e-13
C00a1 a1n_00c vp_00c 2.74017e-14
K00a1 La1n_00c Lvp_00c -0.5
C00a2 vn_00c a2p_00c 2.6326e-14
K00a2 Lvn_00c La2p_00c -0.5
Ta1n_2 a1n_00o 0 a1n_t2 0 Z0=50 TD=5.6341e-10 REL=10
La1n_01c a1n_t2 a1n_01c 1.37008e-10
Ca1n_01c a1n_01c 0 2.74017e-14
Ra1n_01dc a1n_01c a1n_01a0 0.908442
Ra1n_01g a1n_01m 0 2751.96
Ra1n_01a0 a1n_01a0 a1n_01a1 1.75675
La1n_01a0 a1n_01a0 a1n_01a1 1.46715e-09
Ra1n_01a1 a1n_01a1 a1n_01a2 9.07209
La1n_01a1 a1n_01a1 a1n_01a2 4.96487e-10
Ra1n_01a2 a1n_01a2 a1n_01m 80.0759
La1n_01a2 a1n_01a2 a1n_01m 3.13022e-10
Ra1n_01b0 a1n_01m a1n_01b1 1.75675
La1n_01b0 a1n_01m a1n_01b1 1.46715e-09
Ra1n_01b1 a1n_01b1 a1n_01b2 9.07209
La1n_01b1 a1n_01b1 a1n_01b2 4.96487e-10
Ra1n_01b2 a1n_01b2 a1n_01o 80.0759
La1n_01b2 a1n_01b2 a1n_01o 3.13022e-10
Ra1n_01g0 a1n_01m a1n_01g0 711.542
Ca1n_01g0 a1n_01g0 0 1.17372e-12
Ra1n_01g1 a1n_01m a1n_01g1 137.785
Ca1n_01g1 a1n_01g1 0 3.9719e-13
Ra1n_01g2 a1n_01m a1n_01g2 15.6102
Ca1n_01g2 a1n_01g2 0 2.50417e-13
Tvp_2 vp_00o 0 vp_t2 0 Z0=50 TD=5.6341e-10 REL=10
Lvp_01c vp_t2 vp_01c 1.37008e-10
Cvp_01c vp_01c 0 2.74017e-14
Rvp_01dc vp_01c vp_01a0 0.908442
Rvp_01g vp_01m 0 2751.96
Rvp_01a0 vp_01a0 vp_01a1 1.75675
Lvp_01a0 vp_01a0 vp_01a1 1.46715e-09
Rvp_01a1 vp_01a1 vp_01a2 9.07209
Lvp_01a1 vp_01a1 vp_01a2 4.96487e-10
Rvp_01a2 vp_01a2 vp_01m 80.0759
Lvp_01a2 vp_01a2 vp_01m 3.13022e-10
Rvp_01b0 vp_01m vp_01b1 1.75675
Lvp_01b0 vp_01m vp_01b1 1.46715e-09
Rvp_01b1 vp_01b1 vp_01b2 9.07209
Lvp_01b1 vp_01b1 vp_01b2 4.96487e-10
Rvp_01b2 vp_01b2 vp_01o 80.0759
Lvp_01b2 vp_01b2 vp_01o 3.13022e-10
Rvp_01g0 vp_01m vp_01g0 711.542
Cvp_01g0 vp_01g0 0 1.17372e-12
Rvp_01g1 vp_01m vp_01g1 137.785
Cvp_01g1 vp_01g1 0 3.9719e-13
Rvp_01g2 vp_01m vp_01g2 15.6102
Cvp_01g2 vp_01g2 0 2.50417e-13
Tvn_2 vn_00o 0 vn_t2 0 Z0=50 TD=5.63517e-10 REL=10
Lvn_01c vn_t2 vn_01c 1.3163e-10
Cvn_01c vn_01c 0 2.6326e-14
Rvn_01dc vn_01c vn_01a0 0.908442
Rvn_01g vn_01m 0 2751.96
Rvn_01a0 vn_01a0 vn_01a1 1.75675
Lvn_01a0 vn_01a0 vn_01a1 1.46715e-09
Rvn_01a1 vn_01a1 vn_01a2 9.07209
Lvn_01a1 vn_01a1 vn_01a2 4.96487e-10
Rvn_01a2 vn_01a2 vn_01m 80.0759
Lvn_01a2 vn_01a2 vn_01m 3.13022e-10
Rvn_01b0 vn_01m vn_01b1 1.75675
Lvn_01b0 vn_01m vn_01b1 1.46715e-09
Rvn_01b1 vn_01b1 vn_01b2 9.07209
Lvn_01b1 vn_01b1 vn_01b2 4.96487e-10
Rvn_01b2 vn_01b2 vn_01o 80.0759
Lvn_01b2 vn_01b2 vn_01o 3.13022e-10
Rvn_01g0 vn_01m vn_01g0 711.542
Cvn_01g0 vn_01g0 0 1.17372e-12
Rvn_01g1 vn_01m vn_01g1 137.785
Cvn_01g1 vn_01g1 0 3.9719e-13
Rvn_01g2 vn_01m vn_01g2 15.6102
Cvn_01g2 vn_01g2 0 2.50417e-13
Ta2p_2 a2p_00o 0 a2p_t2 0 Z0=50 TD=5.63517e-10 REL=10
La2p_01c a2p_t2 a2p_01c 1.3163e-10
Ca2p_01c a2p_01c 0 2.6326e-14
Ra2p_01dc a2p_01c a2p_01a0 0.908442
Ra2p_01g a2p_01m 0 2751.96
Ra2p_01a0 a2p_01a0 a2p_01a1 1.75675
La2p_01a0 a2p_01a0 a2p_01a1 1.46715e-09
Ra2p_01a1 a2p_01a1 a2p_01a2 9.07209
La2p_01a1 a2p_01a1 a2p_01a2 4.96487e-10
Ra2p_01a2 a2p_01a2 a2p_01m 80.0759
La2p_01a2 a2p_01a2 a2p_01m 3.13022e-10
Ra2p_01b0 a2p_01m a2p_01b1 1.75675
La2p_01b0 a2p_01m a2p_01b1 1.46715e-09
Ra2p_01b1 a2p_01b1 a2p_01b2 9.07209
La2p_01b1 a2p_01b1 a2p_01b2 4.96487e-10
Ra2p_01b2 a2p_01b2 a2p_01o 80.0759
La2p_01b2 a2p_01b2 a2p_01o 3.13022e-10
Ra2p_01g0 a2p_01m a2p_01g0 711.542
Ca2p_01g0 a2p_01g0 0 1.17372e-12
Ra2p_01g1 a2p_01m a2p_01g1 137.785
Ca2p_01g1 a2p_01g1 0 3.9719e-13
Ra2p_01g2 a2p_01m a2p_01g2 15.6102
Ca2p_01g2 a2p_01g2 0 2.50417e-13
C01a1 a1n_01c vp_01c 2.74017e-14
K01a1 La1n_01c Lvp_01c -0.5
C01a2 vn_01c a2p_01c 2.6326e-14
K01a2 Lvn_01c La2p_01c -0.5
Ta1n_3 a1n_01o 0 a1n_t3 0 Z0=50 TD=5.6341e-10 REL=10
La1n_02c a1n_t3 a1n_02c 1.37008e-10
Ca1n_02c a1n_02c 0 2.74017e-14
Ra1n_02dc a1n_02c a1n_02a0 0.908442
Ra1n_02g a1n_02m 0 2751.96
Ra1n_02a0 a1n_02a0 a1n_02a1 1.75675
La1n_02a0 a1n_02a0 a1n_02a1 1.46715e-09
Ra1n_02a1 a1n_02a1 a1n_02a2 9.07209
La1n_02a1 a1n_02a1 a1n_02a2 4.96487e-10
Ra1n_02a2 a1n_02a2 a1n_02m 80.0759
La1n_02a2 a1n_02a2 a1n_02m 3.13022e-10
Ra1n_02b0 a1n_02m a1n_02b1 1.75675
La1n_02b0 a1n_02m a1n_02b1 1.46715e-09
Ra1n_02b1 a1n_02b1 a1n_02b2 9.07209
La1n_02b1 a1n_02b1 a1n_02b2 4.96487e-10
Ra1n_02b2 a1n_02b2 a1n_02o 80.0759
La1n_02b2 a1n_02b2 a1n_02o 3.13022e-10
Ra1n_02g0 a1n_02m a1n_02g0 711.542
Ca1n_02g0 a1n_02g0 0 1.17372e-12
Ra1n_02g1 a1n_02m a1n_02g1 137.785
Ca1n_02g1 a1n_02g1 0 3.9719e-13
Ra1n_02g2 a1n_02m a1n_02g2 15.6102
Ca1n_02g2 a1n_02g2 0 2.50417e-13
Tvp_3 vp_01o 0 vp_t3 0 Z0=50 TD=5.6341e-10 REL=10
Lvp_02c vp_t3 vp_02c 1.37008e-10
Cvp_02c vp_02c 0 2.74017e-14
Rvp_02dc vp_02c vp_02a0 0.908442
Rvp_02g vp_02m 0 2751.96
Rvp_02a0 vp_02a0 vp_02a1 1.75675
Lvp_02a0 vp_02a0 vp_02a1 1.46715e-09
Rvp_02a1 vp_02a1 vp_02a2 9.07209
Lvp_02a1 vp_02a1 vp_02a2 4.96487e-10
Rvp_02a2 vp_02a2 vp_02m 80.0759
Lvp_02a2 vp_02a2 vp_02m 3.13022e-10
Rvp_02b0 vp_02m vp_02b1 1.75675
Lvp_02b0 vp_02m vp_02b1 1.46715e-09
Rvp_02b1 vp_02b1 vp_02b2 9.07209
Lvp_02b1 vp_02b1 vp_02b2 4.96487e-10
Rvp_02b2 vp_02b2 vp_02o 80.0759
Lvp_02b2 vp_02b2 vp_02o 3.13022e-10
Rvp_02g0 vp_02m vp_02g0 711.542
Cvp_02g0 vp_02g0 0 1.17372e-12
Rvp_02g1 vp_02m vp_02g1 137.785
Cvp_02g1 vp_02g1 0 3.9719e-13
Rvp_02g2 vp_02m vp_02g2 15.6102
Cvp_02g2 vp_02g2 0 2.50417e-13
Tvn_3 vn_01o 0 vn_t3 0 Z0=50 TD=5.63517e-10 REL=10
Lvn_02c vn_t3 vn_02c 1.3163e-10
Cvn_02c vn_02c 0 2.6326e-14
Rvn_02dc vn_02c vn_02a0 0.908442
Rvn_02g vn_02m 0 2751.96
Rvn_02a0 vn_02a0 vn_02a1 1.75675
Lvn_02a0 vn_02a0 vn_02a1 1.46715e-09
Rvn_02a1 vn_02a1 vn_02a2 9.07209
Lvn_02a1 vn_02a1 vn_02a2 4.96487e-10
Rvn_02a2 vn_02a2 vn_02m 80.0759
Lvn_02a2 vn_02a2 vn_02m 3.13022e-10
Rvn_02b0 vn_02m vn_02b1 1.75675
Lvn_02b0 vn_02m vn_02b1 1.46715e-09
Rvn_02b1 vn_02b1 vn_02b2 9.07209
Lvn_02b1 vn_02b1 vn_02b2 4.96487e-10
Rvn_02b2 vn_02b2 vn_02o 80.0759
Lvn_02b2 vn_02b2 vn_02o 3.13022e-10
Rvn_02g0 vn_02m vn_02g0 711.542
Cvn_02g0 vn_02g0 0 1.17372e-12
Rvn_02g1 vn_02m vn_02g1 137.785
Cvn_02g1 vn_02g1 0 3.9719e-13
Rvn_02g2 vn_02m vn_02g2 15.6102
Cvn_02g2 vn_02g2 0 2.50417e-13
Ta2p_3 a2p_01o 0 a2p_t3 0 Z0=50 TD=5.63517e-10 REL=10
La2p_02c a2p_t3 a2p_02c 1.3163e-10
Ca2p_02c a2p_02c 0 2.6326e-14
Ra2p_02dc a2p_02c a2p_02a0 0.908442
Ra2p_02g a2p_02m 0 2751.96
Ra2p_02a0 a2p_02a0 a2p_02a1 1.75675
La2p_02a0 a2p_02a0 a2p_02a1 1.46715e-09
Ra2p_02a1 a2p_02a1 a2p_02a2 9.07209
La2p_02a1 a2p_02a1 a2p_02a2 4.96487e-10
Ra2p_02a2 a2p_02a2 a2p_02m 80.0759
La2p_02a2 a2p_02a2 a2p_02m 3.13022e-10
Ra2p_02b0 a2p_02m a2p_02b1 1.75675
La2p_02b0 a2p_02m a2p_02b1 1.46715e-09
Ra2p_02b1 a2p_02b1 a2p_02b2 9.07209
La2p_02b1 a2p_02b1 a2p_02b2 4.96487e-10
Ra2p_02b2 a2p_02b2 a2p_02o 80.0759
La2p_02b2 a2p_02b2 a2p_02o 3.13022e-10
Ra2p_02g0 a2p_02m a2p_02g0 711.542
Ca2p_02g0 a2p_02g0 0 1.17372e-12
Ra2p_02g1 a2p_02m a2p_02g1 137.785
Ca2p_02g1 a2p_02g1 0 3.9719e-13
Ra2p_02g2 a2p_02m a2p_02g2 15.6102
Ca2p_02g2 a2p_02g2 0 2.50417e-13
C02a1 a1n_02c vp_02c 2.74017e-14
K02a1 La1n_02c Lvp_02c -0.5
C02a2 vn_02c a2p_02c 2.6326e-14
K02a2 Lvn_02c La2p_02c -0.5

* connector, 1 lumps of 12.0 mm
Ta1n_4 a1n_02o 0 a1n_t4 0 Z0=50 TD=3.16395e-10 REL=10
La1n_10c a1n_t4 a1n_10c 1.3104e-10
Ca1n_10c a1n_10c 0 2.6208e-14
Ra1n_10dc a1n_10c a1n_10a0 0.493273
Ra1n_10g a1n_10m 0 5068.19
Ra1n_10a0 a1n_10a0 a1n_10a1 0.611311
La1n_10a0 a1n_10a0 a1n_10a1 5.01827e-10
Ra1n_10a1 a1n_10a1 a1n_10a2 2.07106
La1n_10a1 a1n_10a1 a1n_10a2 1.33744e-10
Ra1n_10a2 a1n_10a2 a1n_10m 8.98269
La1n_10a2 a1n_10a2 a1n_10m 5.80082e-11
Ra1n_10b0 a1n_10m a1n_10b1 0.611311
La1n_10b0 a1n_10m a1n_10b1 5.01827e-10
Ra1n_10b1 a1n_10b1 a1n_10b2 2.07106
La1n_10b1 a1n_10b1 a1n_10b2 1.33744e-10
Ra1n_10b2 a1n_10b2 a1n_10o 8.98269
La1n_10b2 a1n_10b2 a1n_10o 5.80082e-11
Ra1n_10g0 a1n_10m a1n_10g0 2044.79
Ca1n_10g0 a1n_10g0 0 4.01462e-13
Ra1n_10g1 a1n_10m a1n_10g1 603.555
Ca1n_10g1 a1n_10g1 0 1.06996e-13
Ra1n_10g2 a1n_10m a1n_10g2 139.157
Ca1n_10g2 a1n_10g2 0 4.64065e-14
Tvp_4 vp_02o 0 vp_t4 0 Z0=50 TD=3.16395e-10 REL=10
Lvp_10c vp_t4 vp_10c 1.3104e-10
Cvp_10c vp_10c 0 2.6208e-14
Rvp_10dc vp_10c vp_10a0 0.493273
Rvp_10g vp_10m 0 5068.19
Rvp_10a0 vp_10a0 vp_10a1 0.611311
Lvp_10a0 vp_10a0 vp_10a1 5.01827e-10
Rvp_10a1 vp_10a1 vp_10a2 2.07106
Lvp_10a1 vp_10a1 vp_10a2 1.33744e-10
Rvp_10a2 vp_10a2 vp_10m 8.98269
Lvp_10a2 vp_10a2 vp_10m 5.80082e-11
Rvp_10b0 vp_10m vp_10b1 0.611311
Lvp_10b0 vp_10m vp_10b1 5.01827e-10
Rvp_10b1 vp_10b1 vp_10b2 2.07106
Lvp_10b1 vp_10b1 vp_10b2 1.33744e-10
Rvp_10b2 vp_10b2 vp_10o 8.98269
Lvp_10b2 vp_10b2 vp_10o 5.80082e-11
Rvp_10g0 vp_10m vp_10g0 2044.79
Cvp_10g0 vp_10g0 0 4.01462e-13
Rvp_10g1 vp_10m vp_10g1 603.555
Cvp_10g1 vp_10g1 0 1.06996e-13
Rvp_10g2 vp_10m vp_10g2 139.157
Cvp_10g2 vp_10g2 0 4.64065e-14
Tvn_4 vn_02o 0 vn_t4 0 Z0=50 TD=3.16502e-10 REL=10
Lvn_10c vn_t4 vn_10c 1.2564e-10
Cvn_10c vn_10c 0 2.5128e-14
Rvn_10dc vn_10c vn_10a0 0.493273
Rvn_10g vn_10m 0 5068.19
Rvn_10a0 vn_10a0 vn_10a1 0.611311
Lvn_10a0 vn_10a0 vn_10a1 5.01827e-10
Rvn_10a1 vn_10a1 vn_10a2 2.07106
Lvn_10a1 vn_10a1 vn_10a2 1.33744e-10
Rvn_10a2 vn_10a2 vn_10m 8.98269
Lvn_10a2 vn_10a2 vn_10m 5.80082e-11
Rvn_10b0 vn_10m vn_10b1 0.611311
Lvn_10b0 vn_10m vn_10b1 5.01827e-10
Rvn_10b1 vn_10b1 vn_10b2 2.07106
Lvn_10b1 vn_10b1 vn_10b2 1.33744e-10
Rvn_10b2 vn_10b2 vn_10o 8.98269
Lvn_10b2 vn_10b2 vn_10o 5.80082e-11
Rvn_10g0 vn_10m vn_10g0 2044.79
Cvn_10g0 vn_10g0 0 4.01462e-13
Rvn_10g1 vn_10m vn_10g1 603.555
Cvn_10g1 vn_10g1 0 1.06996e-13
Rvn_10g2 vn_10m vn_10g2 139.157
Cvn_10g2 vn_10g2 0 4.64065e-14
Ta2p_4 a2p_02o 0 a2p_t4 0 Z0=50 TD=3.16502e-10 REL=10
La2p_10c a2p_t4 a2p_10c 1.2564e-10
Ca2p_10c a2p_10c 0 2.5128e-14
Ra2p_10dc a2p_10c a2p_10a0 0.493273
Ra2p_10g a2p_10m 0 5068.19
Ra2p_10a0 a2p_10a0 a2p_10a1 0.611311
La2p_10a0 a2p_10a0 a2p_10a1 5.01827e-10
Ra2p_10a1 a2p_10a1 a2p_10a2 2.07106
La2p_10a1 a2p_10a1 a2p_10a2 1.33744e-10
Ra2p_10a2 a2p_10a2 a2p_10m 8.98269
La2p_10a2 a2p_10a2 a2p_10m 5.80082e-11
Ra2p_10b0 a2p_10m a2p_10b1 0.611311
La2p_10b0 a2p_10m a2p_10b1 5.01827e-10
Ra2p_10b1 a2p_10b1 a2p_10b2 2.07106
La2p_10b1 a2p_10b1 a2p_10b2 1.33744e-10
Ra2p_10b2 a2p_10b2 a2p_10o 8.98269
La2p_10b2 a2p_10b2 a2p_10o 5.80082e-11
Ra2p_10g0 a2p_10m a2p_10g0 2044.79
Ca2p_10g0 a2p_10g0 0 4.01462e-13
Ra2p_10g1 a2p_10m a2p_10g1 603.555
Ca2p_10g1 a2p_10g1 0 1.06996e-13
Ra2p_10g2 a2p_10m a2p_10g2 139.157
Ca2p_10g2 a2p_10g2 0 4.64065e-14
C10a1 a1n_10c vp_10c 2.6208e-14
K10a1 La1n_10c Lvp_10c -0.5
C10a2 vn_10c a2p_10c 2.5128e-14
K10a2 Lvn_10c La2p_10c -0.5

* module trace, 1 lumps of 50.0 mm
Ta1n_5 a1n_10o 0 a1n_t5 0 Z0=50 TD=1.96403e-10 REL=10
La1n_20c a1n_t5 a1n_20c 7.865e-11
Ca1n_20c a1n_20c 0 1.573e-14
Ra1n_20dc a1n_20c a1n_20a0 0.910222
Ra1n_20g a1n_20m 0 2746.58
Ra1n_20a0 a1n_20a0 a1n_20a1 1.14884
La1n_20a0 a1n_20a0 a1n_20a1 7.94884e-10
Ra1n_20a1 a1n_20a1 a1n_20a2 5.3006
La1n_20a1 a1n_20a1 a1n_20a2 2.88511e-10
Ra1n_20a2 a1n_20a2 a1n_20m 30.8973
La1n_20a2 a1n_20a2 a1n_20m 1.4252e-10
Ra1n_20b0 a1n_20m a1n_20b1 1.14884
La1n_20b0 a1n_20m a1n_20b1 7.94884e-10
Ra1n_20b1 a1n_20b1 a1n_20b2 5.3006
La1n_20b1 a1n_20b1 a1n_20b2 2.88511e-10
Ra1n_20b2 a1n_20b2 a1n_20o 30.8973
La1n_20b2 a1n_20b2 a1n_20o 1.4252e-10
Ra1n_20g0 a1n_20m a1n_20g0 1088.06
Ca1n_20g0 a1n_20g0 0 6.35907e-13
Ra1n_20g1 a1n_20m a1n_20g1 235.822
Ca1n_20g1 a1n_20g1 0 2.30809e-13
Ra1n_20g2 a1n_20m a1n_20g2 40.4566
Ca1n_20g2 a1n_20g2 0 1.14016e-13
Tvp_5 vp_10o 0 vp_t5 0 Z0=50 TD=1.96403e-10 REL=10
Lvp_20c vp_t5 vp_20c 7.865e-11
Cvp_20c vp_20c 0 1.573e-14
Rvp_20dc vp_20c vp_20a0 0.910222
Rvp_20g vp_20m 0 2746.58
Rvp_20a0 vp_20a0 vp_20a1 1.14884
Lvp_20a0 vp_20a0 vp_20a1 7.94884e-10
Rvp_20a1 vp_20a1 vp_20a2 5.3006
Lvp_20a1 vp_20a1 vp_20a2 2.88511e-10
Rvp_20a2 vp_20a2 vp_20m 30.8973
Lvp_20a2 vp_20a2 vp_20m 1.4252e-10
Rvp_20b0 vp_20m vp_20b1 1.14884
Lvp_20b0 vp_20m vp_20b1 7.94884e-10
Rvp_20b1 vp_20b1 vp_20b2 5.3006
Lvp_20b1 vp_20b1 vp_20b2 2.88511e-10
Rvp_20b2 vp_20b2 vp_20o 30.8973
Lvp_20b2 vp_20b2 vp_20o 1.4252e-10
Rvp_20g0 vp_20m vp_20g0 1088.06
Cvp_20g0 vp_20g0 0 6.35907e-13
Rvp_20g1 vp_20m vp_20g1 235.822
Cvp_20g1 vp_20g1 0 2.30809e-13
Rvp_20g2 vp_20m vp_20g2 40.4566
Cvp_20g2 vp_20g2 0 1.14016e-13
Tvn_5 vn_10o 0 vn_t5 0 Z0=50 TD=1.96488e-10 REL=10
Lvn_20c vn_t5 vn_20c 7.55625e-11
Cvn_20c vn_20c 0 1.51125e-14
Rvn_20dc vn_20c vn_20a0 0.910222
Rvn_20g vn_20m 0 2746.58
Rvn_20a0 vn_20a0 vn_20a1 1.14884
Lvn_20a0 vn_20a0 vn_20a1 7.94884e-10
Rvn_20a1 vn_20a1 vn_20a2 5.3006
Lvn_20a1 vn_20a1 vn_20a2 2.88511e-10
Rvn_20a2 vn_20a2 vn_20m 30.8973
Lvn_20a2 vn_20a2 vn_20m 1.4252e-10
Rvn_20b0 vn_20m vn_20b1 1.14884
Lvn_20b0 vn_20m vn_20b1 7.94884e-10
Rvn_20b1 vn_20b1 vn_20b2 5.3006
Lvn_20b1 vn_20b1 vn_20b2 2.88511e-10
Rvn_20b2 vn_20b2 vn_20o 30.8973
Lvn_20b2 vn_20b2 vn_20o 1.4252e-10
Rvn_20g0 vn_20m vn_20g0 1088.06
Cvn_20g0 vn_20g0 0 6.35907e-13
Rvn_20g1 vn_20m vn_20g1 235.822
Cvn_20g1 vn_20g1 0 2.30809e-13
Rvn_20g2 vn_20m vn_20g2 40.4566
Cvn_20g2 vn_20g2 0 1.14016e-13
Ta2p_5 a2p_10o 0 a2p_t5 0 Z0=50 TD=1.96488e-10 REL=10
La2p_20c a2p_t5 a2p_20c 7.55625e-11
Ca2p_20c a2p_20c 0 1.51125e-14
Ra2p_20dc a2p_20c a2p_20a0 0.910222
Ra2p_20g a2p_20m 0 2746.58
Ra2p_20a0 a2p_20a0 a2p_20a1 1.14884
La2p_20a0 a2p_20a0 a2p_20a1 7.94884e-10
Ra2p_20a1 a2p_20a1 a2p_20a2 5.3006
La2p_20a1 a2p_20a1 a2p_20a2 2.88511e-10
Ra2p_20a2 a2p_20a2 a2p_20m 30.8973
La2p_20a2 a2p_20a2 a2p_20m 1.4252e-10
Ra2p_20b0 a2p_20m a2p_20b1 1.14884
La2p_20b0 a2p_20m a2p_20b1 7.94884e-10
Ra2p_20b1 a2p_20b1 a2p_20b2 5.3006
La2p_20b1 a2p_20b1 a2p_20b2 2.88511e-10
Ra2p_20b2 a2p_20b2 a2p_20o 30.8973
La2p_20b2 a2p_20b2 a2p_20o 1.4252e-10
Ra2p_20g0 a2p_20m a2p_20g0 1088.06
Ca2p_20g0 a2p_20g0 0 6.35907e-13
Ra2p_20g1 a2p_20m a2p_20g1 235.822
Ca2p_20g1 a2p_20g1 0 2.30809e-13
Ra2p_20g2 a2p_20m a2p_20g2 40.4566
Ca2p_20g2 a2p_20g2 0 1.14016e-13
C20a1 a1n_20c vp_20c 1.573e-14
K20a1 La1n_20c Lvp_20c -0.5
C20a2 vn_20c a2p_20c 1.51125e-14
K20a2 Lvn_20c La2p_20c -0.5

* far ends and outer legs
Ta1n_6 a1n_20o 0 a1n_t6 0 Z0=50 TD=1.61714e-10 REL=10
Tvp_6 vp_20o 0 vp_t6 0 Z0=50 TD=1.61714e-10 REL=10
Tvn_6 vn_20o 0 vn_t6 0 Z0=50 TD=1.61744e-10 REL=10
Ta2p_6 a2p_20o 0 a2p_t6 0 Z0=50 TD=1.61744e-10 REL=10
Cacvp vp_t6 rp 1e-07
Cacvn vn_t6 rn 1e-07
Rterma1n a1n_t6 0 50
Rterma2p a2p_t6 0 50
Rmatcha1p a1p 0 50
Rmatcha2n a2n 0 50

.ends channel
