Weyra open loop, choppers held, loop closed at dc only
.include $ROOT/spice/weyra_core.spice

.param vdd=1.8 vicm=0.1 state=1

* supply, bias, held control
Vdd vdd 0 {vdd}
Ibias ibias 0 1u
Vchop1 chop1_src 0 {vdd*state}
Rchop1 chop1_src chop1 1k
Vchop2 chop2_src 0 {vdd*(1-state)}
Rchop2 chop2_src chop2 1k
Vint int_src 0 {vdd}
Rint int_src integrate 1k
Rshuffle shuffle 0 1k
Rclear clear 0 1k
Rrr rr_en 0 1k

* input and the gain network as load, inn held for ac
Vref ref 0 {vicm}
Vsig sig ref dc 5m ac 1
Rsource sig inp 1k
XRf out tap 0 sky130_fd_pr__res_high_po_0p35 L=496.56 mult=1 m=1
XRg tap ref 0 sky130_fd_pr__res_high_po_0p35 L=4.054 mult=1 m=1
Rdc tap inn 1meg
Cdc inn ref 1
Cload out 0 10p

Xdut vdd 0 inp inn out ibias chop1 chop2 integrate shuffle clear rr_en weyra_core

.control
set wr_singlescale
set wr_vecnames
foreach state 1 0
  alterparam state = $state
  reset
  ac dec 20 0.01 100meg
  let gain_db = vdb(out)-vdb(inp)
  let phase_deg = 180/pi*(cph(v(out))-cph(v(inp)))
  let a1_db = vdb(xdut.n1_p, xdut.n1_n)-vdb(inp)
  if $state = 1
    wrdata openloop_s1.dat gain_db phase_deg a1_db
  else
    wrdata openloop_s2.dat gain_db phase_deg a1_db
  end
end
.endc
.end
