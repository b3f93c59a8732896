* 50 ohm source, 34 steps of 5 ns from -35 to -2 dBm available at drive 1, and 50 ohm load
* Each level is the peak emf sqrt(8 x 50 ohm x 1 mW x 10^(dBm/10)). The last step lies at least
* 3 dB past the input P1dB at every corner and crossing.
.param fin=2.44e9 tstep=5n
Vamp amp 0 pwl(0 0.01125 5n 0.01125 5.001n 0.01262 10n 0.01262 10.001n 0.01416 15n 0.01416
+ 15.001n 0.01589 20n 0.01589 20.001n 0.01783 25n 0.01783 25.001n 0.02000 30n 0.02000
+ 30.001n 0.02244 35n 0.02244 35.001n 0.02518 40n 0.02518 40.001n 0.02825 45n 0.02825
+ 45.001n 0.03170 50n 0.03170 50.001n 0.03557 55n 0.03557 55.001n 0.03991 60n 0.03991
+ 60.001n 0.04477 65n 0.04477 65.001n 0.05024 70n 0.05024 70.001n 0.05637 75n 0.05637
+ 75.001n 0.06325 80n 0.06325 80.001n 0.07096 85n 0.07096 85.001n 0.07962 90n 0.07962
+ 90.001n 0.08934 95n 0.08934 95.001n 0.10024 100n 0.10024 100.001n 0.11247 105n 0.11247
+ 105.001n 0.12619 110n 0.12619 110.001n 0.14159 115n 0.14159 115.001n 0.15887 120n 0.15887
+ 120.001n 0.17825 125n 0.17825 125.001n 0.20000 130n 0.20000 130.001n 0.22440 135n 0.22440
+ 135.001n 0.25179 140n 0.25179 140.001n 0.28251 145n 0.28251 145.001n 0.31698 150n 0.31698
+ 150.001n 0.35566 155n 0.35566 155.001n 0.39905 160n 0.39905 160.001n 0.44774 165n 0.44774
+ 165.001n 0.50238 170n 0.50238)
Bemf e1 0 V = {drive}*v(amp)*sin(6.283185307*fin*time)
Rs e1 rf_in 50
Rl rf_out 0 50

.save v(e1) v(rf_out) v(xdut.out) v(xdut.d1) v(xdut.d2) @m.xdut.xcore.xgain.xm3.msky130_fd_pr__nfet_01v8[id]
+ @l.xdut.xl3.lind[i] @r.xdut.xcore.xgain.xrl.rsky130_fd_pr__res_generic_po[i] v(xdut.mid)
+ v(xdut.vss_pa) v(xdut.xcore.xoutput.g1) v(xdut.xcore.xoutput.g2) v(xdut.src) v(xdut.gout)
+ v(xdut.xcore.xgain.x) v(xdut.xcore.xgain.g3) v(xdut.xcore.xgain.vcas)
+ v(xdut.xcore.xgain.vhi) v(xdut.xcore.xgain.vlo) v(xdut.dump)
