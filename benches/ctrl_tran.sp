Trovane controller on extracted cells: FAST read, FAST write, SLOW read at 400 MHz
.include $ROOT/build/ctrl/trovane_ctrl.spice

.param tck=2.5n
Vdd VDD 0 {vdd}
Vss VSS 0 0

* Clock, first rising edge at 1.25 ns
Vclk clk_src 0 PULSE(0 {vdd} 1.25n 100p 100p 1.15n {tck})
Rclk clk_src clk 100

* Reset is released at 5 ns, so tick 0 of the first cycle is clock edge 11 (28.8 ns).
* Inputs move at tick 4 of the cycle before the one they set up.
Vrst rst_src 0 PWL(0 0 4.95n 0 5.05n {vdd})
Vspd spd_src 0 PWL(0 {vdd} 59.95n {vdd} 60.05n 0 99.95n 0 100.05n {vdd})
Ven en_src 0 PWL(0 {vdd} 99.95n {vdd} 100.05n 0)
Vwe we_src 0 PWL(0 0 39.95n 0 40.05n {vdd} 59.95n {vdd} 60.05n 0)
Rrst rst_src rst_n 1k
Rspd spd_src spd 1k
Ren en_src en 1k
Rwe we_src we 1k

Xdut clk rst_n spd en we pch_b wle rwle sae last VDD VSS trovane_ctrl

* Each output drives an inverter and a short wire, as at the macro's drivers
Xl1 pch_b VSS VSS VDD VDD pch_b_l sky130_fd_sc_hd__inv_1
Xl2 wle VSS VSS VDD VDD wle_l sky130_fd_sc_hd__inv_1
Xl3 rwle VSS VSS VDD VDD rwle_l sky130_fd_sc_hd__inv_1
Xl4 sae VSS VSS VDD VDD sae_l sky130_fd_sc_hd__inv_1
Xl5 last VSS VSS VDD VDD last_l sky130_fd_sc_hd__inv_1
C1 pch_b 0 5f
C2 wle 0 5f
C3 rwle 0 5f
C4 sae 0 5f
C5 last 0 5f

.tran 10p 200n

.control
run
let vh = vdd / 2
let tck = 2.5e-9

* Tick 0 of each cycle is the falling edge of last
meas tran t0_0 when v(last)=vh fall=1
meas tran t0_1 when v(last)=vh fall=2
meas tran t0_2 when v(last)=vh fall=3
meas tran t0_3 when v(last)=vh fall=4

* Output edges against the table, as ticks after tick 0
let tick_errors = 0
meas tran pch_b_rise1 when v(pch_b)=vh rise=1
let tick = floor((pch_b_rise1 - t0_0) / tck + 0.5)
echo "pch_b_rise1: cycle 1 tick $&tick (table 0)"
if tick ne 0
  let tick_errors = tick_errors + 1
end
meas tran pch_b_fall1 when v(pch_b)=vh fall=1
let tick = floor((pch_b_fall1 - t0_0) / tck + 0.5)
echo "pch_b_fall1: cycle 1 tick $&tick (table 3)"
if tick ne 3
  let tick_errors = tick_errors + 1
end
meas tran pch_b_rise2 when v(pch_b)=vh rise=2
let tick = floor((pch_b_rise2 - t0_2) / tck + 0.5)
echo "pch_b_rise2: cycle 3 tick $&tick (table 0)"
if tick ne 0
  let tick_errors = tick_errors + 1
end
meas tran pch_b_fall2 when v(pch_b)=vh fall=2
let tick = floor((pch_b_fall2 - t0_2) / tck + 0.5)
echo "pch_b_fall2: cycle 3 tick $&tick (table 10)"
if tick ne 10
  let tick_errors = tick_errors + 1
end
meas tran rwle_rise1 when v(rwle)=vh rise=1
let tick = floor((rwle_rise1 - t0_0) / tck + 0.5)
echo "rwle_rise1: cycle 1 tick $&tick (table 0)"
if tick ne 0
  let tick_errors = tick_errors + 1
end
meas tran rwle_fall1 when v(rwle)=vh fall=1
let tick = floor((rwle_fall1 - t0_0) / tck + 0.5)
echo "rwle_fall1: cycle 1 tick $&tick (table 2)"
if tick ne 2
  let tick_errors = tick_errors + 1
end
meas tran rwle_rise2 when v(rwle)=vh rise=2
let tick = floor((rwle_rise2 - t0_2) / tck + 0.5)
echo "rwle_rise2: cycle 3 tick $&tick (table 0)"
if tick ne 0
  let tick_errors = tick_errors + 1
end
meas tran rwle_fall2 when v(rwle)=vh fall=2
let tick = floor((rwle_fall2 - t0_2) / tck + 0.5)
echo "rwle_fall2: cycle 3 tick $&tick (table 8)"
if tick ne 8
  let tick_errors = tick_errors + 1
end
meas tran sae_rise1 when v(sae)=vh rise=1
let tick = floor((sae_rise1 - t0_0) / tck + 0.5)
echo "sae_rise1: cycle 1 tick $&tick (table 1)"
if tick ne 1
  let tick_errors = tick_errors + 1
end
meas tran sae_fall1 when v(sae)=vh fall=1
let tick = floor((sae_fall1 - t0_0) / tck + 0.5)
echo "sae_fall1: cycle 1 tick $&tick (table 3)"
if tick ne 3
  let tick_errors = tick_errors + 1
end
meas tran sae_rise2 when v(sae)=vh rise=2
let tick = floor((sae_rise2 - t0_2) / tck + 0.5)
echo "sae_rise2: cycle 3 tick $&tick (table 3)"
if tick ne 3
  let tick_errors = tick_errors + 1
end
meas tran sae_fall2 when v(sae)=vh fall=2
let tick = floor((sae_fall2 - t0_2) / tck + 0.5)
echo "sae_fall2: cycle 3 tick $&tick (table 10)"
if tick ne 10
  let tick_errors = tick_errors + 1
end
meas tran wle_rise1 when v(wle)=vh rise=1
let tick = floor((wle_rise1 - t0_1) / tck + 0.5)
echo "wle_rise1: cycle 2 tick $&tick (table 0)"
if tick ne 0
  let tick_errors = tick_errors + 1
end
meas tran wle_fall1 when v(wle)=vh fall=1
let tick = floor((wle_fall1 - t0_1) / tck + 0.5)
echo "wle_fall1: cycle 2 tick $&tick (table 2)"
if tick ne 2
  let tick_errors = tick_errors + 1
end
meas tran last_rise2 when v(last)=vh rise=2
let tick = floor((last_rise2 - t0_0) / tck + 0.5)
echo "last_rise2: cycle 1 tick $&tick (table 7)"
if tick ne 7
  let tick_errors = tick_errors + 1
end
meas tran last_rise3 when v(last)=vh rise=3
let tick = floor((last_rise3 - t0_1) / tck + 0.5)
echo "last_rise3: cycle 2 tick $&tick (table 7)"
if tick ne 7
  let tick_errors = tick_errors + 1
end
meas tran last_rise4 when v(last)=vh rise=4
let tick = floor((last_rise4 - t0_2) / tck + 0.5)
echo "last_rise4: cycle 3 tick $&tick (table 39)"
if tick ne 39
  let tick_errors = tick_errors + 1
end

meas tran last_rise5 when v(last)=vh rise=5
let tick = floor((last_rise5 - t0_3) / tck + 0.5)
echo "last_rise5: cycle 4 tick $&tick (table 7)"
if tick ne 7
  let tick_errors = tick_errors + 1
end

* The last rising edge of each output must be the one expected, so a stray pulse
* anywhere shifts an edge above or here
meas tran pch_b_final when v(pch_b)=vh rise=last
if abs(pch_b_final - pch_b_rise2) > 0.2e-9
  echo "pch_b: a rising edge after the expected ones"
  let tick_errors = tick_errors + 1
end
meas tran rwle_final when v(rwle)=vh rise=last
if abs(rwle_final - rwle_rise2) > 0.2e-9
  echo "rwle: a rising edge after the expected ones"
  let tick_errors = tick_errors + 1
end
meas tran sae_final when v(sae)=vh rise=last
if abs(sae_final - sae_rise2) > 0.2e-9
  echo "sae: a rising edge after the expected ones"
  let tick_errors = tick_errors + 1
end
meas tran wle_final when v(wle)=vh rise=last
if abs(wle_final - wle_rise1) > 0.2e-9
  echo "wle: a rising edge after the expected ones"
  let tick_errors = tick_errors + 1
end
meas tran last_final when v(last)=vh rise=last
if abs(last_final - last_rise5) > 0.2e-9
  echo "last: a rising edge after the expected ones"
  let tick_errors = tick_errors + 1
end

echo "tick_errors = $&tick_errors"
.endc
.end
