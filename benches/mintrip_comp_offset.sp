mintrip comparator input-referred offset at the lowest and highest VTH

* SUPPLY
VDD vdd 0 {vdd}

* INN: a ladder tap behind 100 kohm with its 2 pF decoupling
VN vth 0 0.1
RN vth inn 100k
XCN inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* INP: the integrator's 2 pF node, fed only at DC, so it floats through the strobe
VP vset 0 0.1
RP vset inp 10Meg
XCP inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* CLOCK
VCK clk 0 PULSE(0 {vdd} 100n 2n 2n 1u 3u)

XDUT vdd 0 inp inn clk q mintrip_comp

* Q LOAD
XLN qb q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLP qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* Gear and a tight reltol, as in the comparator's decision bench: the latch must not take a large
* step as it starts to regenerate.
.option method=gear reltol=1e-4

.save v(q) v(qb) v(inp) v(inn)

.control
* BISECTION
* INP - INN at which Q flips, signed, from the DC source values: the kickback that reaches the
* latch before it fires is part of the offset. Ten strobes over +/-50 mV, Q read after CLK has
* fallen and the latch has been reset.
foreach vth 0.1 0.75
  alter VN dc = $vth
  let lo = -0.05
  let hi = 0.05
  let step = 0
  while step < 10
    let mid = (lo + hi) / 2
    let vp = $vth + mid
    alter VP dc = $&vp
    tran 1n 1.2u
    meas tran qend find v(q) at=1.19u
    meas tran qbend find v(qb) at=1.19u
    if qend > qbend
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let offset_mv = 1000 * (lo + hi) / 2
  echo "offset_mv = $&offset_mv"

  * KICKBACK
  * largest excursion of each input through the last strobe, and what INP keeps after it
  meas tran inp0 find v(inp) at=95n
  meas tran inpmax max v(inp) from=95n to=1.1u
  meas tran inpmin min v(inp) from=95n to=1.1u
  meas tran inpend find v(inp) at=1.19u
  meas tran inn0 find v(inn) at=95n
  meas tran innmax max v(inn) from=95n to=1.1u
  meas tran innmin min v(inn) from=95n to=1.1u
  let kick_inp_mv = 1000 * abs(inpmax - inp0)
  if abs(inpmin - inp0) > abs(inpmax - inp0)
    let kick_inp_mv = 1000 * abs(inpmin - inp0)
  end
  let kick_inn_mv = 1000 * abs(innmax - inn0)
  if abs(innmin - inn0) > abs(innmax - inn0)
    let kick_inn_mv = 1000 * abs(innmin - inn0)
  end
  let inp_left_mv = 1000 * (inpend - inp0)
  echo "kick_inp_mv = $&kick_inp_mv"
  echo "kick_inn_mv = $&kick_inn_mv"
  echo "inp_left_mv = $&inp_left_mv"
end
.endc

.end
