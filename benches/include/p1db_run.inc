* stepped-amplitude transient and the columns that measure.p1db reads
tran 2p 170n 0 4p
let emf = v(e1)
let out = v(rf_out)
let i_stack = @l.xdut.xl3.lind[i]
let v_co1 = v(xdut.d1) - v(xdut.out)
let v_co2 = v(xdut.d2) - v(xdut.out)
let id_gain = @m.xdut.xcore.xgain.xm3.msky130_fd_pr__nfet_01v8[id]
let i_load = @r.xdut.xcore.xgain.xrl.rsky130_fd_pr__res_generic_po[i]
set wr_singlescale
set wr_vecnames
wrdata p1db.txt emf out i_stack v_co1 v_co2 id_gain i_load
