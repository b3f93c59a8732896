* stepped-amplitude transient and the columns that measure.p1db reads
tran 2p 170n 0 4p
let emf = v(e1)
let out = v(rf_out)
let i_stack = @l.xdut.xl3.lind[i]
let v_co1 = v(xdut.d1) - v(xdut.out)
let v_co2 = v(xdut.d2) - v(xdut.out)
let id_gain = @m.xdut.xcore.xgain.xm3.msky130_fd_pr__nfet_01v8[id]
let i_load = @r.xdut.xcore.xgain.xrl.rsky130_fd_pr__res_generic_po[i]

* drain-source and gate-drain voltage of M1 to M4, M4 as M4a and its steered half M4b and M4c
let vds1 = v(xdut.d1) - v(xdut.vss_pa)
let vgd1 = v(xdut.xcore.xoutput.g1) - v(xdut.d1)
let vds2 = v(xdut.d2) - v(xdut.mid)
let vgd2 = v(xdut.xcore.xoutput.g2) - v(xdut.d2)
let vds3 = v(xdut.xcore.xgain.x) - v(xdut.src)
let vgd3 = v(xdut.xcore.xgain.g3) - v(xdut.xcore.xgain.x)
let vds4 = v(xdut.gout) - v(xdut.xcore.xgain.x)
let vgd4 = v(xdut.xcore.xgain.vcas) - v(xdut.gout)
let vds4b = v(xdut.gout) - v(xdut.xcore.xgain.x)
let vgd4b = v(xdut.xcore.xgain.vhi) - v(xdut.gout)
let vds4c = v(xdut.dump) - v(xdut.xcore.xgain.x)
let vgd4c = v(xdut.xcore.xgain.vlo) - v(xdut.dump)

set wr_singlescale
set wr_vecnames
wrdata p1db.txt emf out i_stack v_co1 v_co2 id_gain i_load vds1 vgd1 vds2 vgd2 vds3 vgd3 vds4 vgd4 vds4b vgd4b vds4c vgd4c

