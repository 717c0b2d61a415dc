sense amplifier input offset from a slow differential ramp in both directions

* timing and ramp
.param period=2.5n
.param first=1n
.param warmup=2
.param steps=100
.param span=0.1
.param grid=50p
.param ramp_start={first+warmup*period}
.param ramp_turn={ramp_start+steps*period}
.param ramp_end={ramp_turn+steps*period}
.csparam vdd_c={vdd}
.csparam period_c={period}
.csparam first_c={first}
.csparam warmup_c={warmup}
.csparam steps_c={steps}
.csparam span_c={span}
.csparam stop_c={ramp_end+0.5n}
.csparam grid_c={grid}

* supply and clocks
vsup vdd 0 {vdd}
vsae sae_src 0 pulse(0 {vdd} {first-50p} 100p 100p 1.1n {period})
rsae sae_src sae 1k
vqen qen_src 0 pulse(0 {vdd} {first+0.25n} 100p 100p 0.8n {period})
rqen qen_src qen 1k

* inp is the read bitline, driven through the impedance of a read cell, with its
* precharge device held off; inn is vref on the macro's decoupling capacitor
vinp inp_src 0 pwl(0 {vref+span} {ramp_start} {vref+span} {ramp_turn} {vref-span} {ramp_end} {vref+span})
rinp inp_src inp 10k
cinp inp 0 40f
xpre vdd inp vdd 0 rbl_precharge
vinn inn_src 0 {vref}
rinn inn_src inn 1k
xcref 0 inn sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* write bitline, held by the idle write driver
vwbl wbl 0 0
xsa sae qen inp inn dsa q wbl vdd 0 sense_amp

* next stages: write driver select on dsa, q wire and buffer input
xdl1 dsa_load dsa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2 dsa_load dsa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cq q 0 10f
xql1 q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xql2 q_load q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
save v(inp) v(inn) v(dsa)
tran $&grid_c $&stop_c
shell python3 $ROOT/benches/cpu_time.py
linearize v(inp) v(inn) v(dsa)

* the grid step divides the clock period, so every sample falls on a grid point
let count = 2*steps_c
let pin_mv = vector(count)
let decision = vector(count)
let step_mv = 1000*2*span_c/steps_c
let last = length(v(dsa)) - 1
let faults = 0

* pins just before each sae edge, dsa just before the next edge
let k = 0
while k lt count
  let at_edge = floor((first_c + (warmup_c + k)*period_c - 0.1n)/grid_c + 0.5)
  let at_held = at_edge + floor((period_c - 0.05n)/grid_c + 0.5)
  if at_held gt last
    let faults = faults + 1
    let at_held = last
    let at_edge = last
  end
  let pin_mv[k] = 1000*(v(inp)[at_edge] - v(inn)[at_edge])
  let decision[k] = v(dsa)[at_held] gt vdd_c/2
  let k = k + 1
end

* the pins must follow the ramp, except across the turn, where the bitline's
* source impedance lags the reversal by part of a step
let k = 1
while k lt count
  let move_mv = pin_mv[k] - pin_mv[k - 1]
  if k lt steps_c
    let move_mv = -move_mv
  end
  if abs(k - steps_c - 0.5) gt 1
    if abs(move_mv - step_mv) gt 0.3*step_mv
      let faults = faults + 1
    end
  end
  let k = k + 1
end

* threshold of each ramp from the share of each decision, which tolerates
* toggling within a fraction of a millivolt of it
let cross_down = pin_mv[0]
let cross_up = pin_mv[steps_c]
let k = 1
while k lt count
  if k lt steps_c
    let cross_down = cross_down + (pin_mv[k] - pin_mv[k - 1])*(2 - decision[k] - decision[k - 1])/2
  end
  if k gt steps_c
    let cross_up = cross_up + (pin_mv[k] - pin_mv[k - 1])*(decision[k] + decision[k - 1])/2
  end
  let k = k + 1
end
let offset_mv = (cross_down + cross_up)/2

* dsa is high below the threshold, low above it, and clean beyond 3 mV of it
let wrong = 0
let k = 0
while k lt count
  if abs(pin_mv[k] - offset_mv) gt 3
    if decision[k] ne (pin_mv[k] lt offset_mv)
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end
if decision[0] ne 0
  let faults = faults + 1
end
if decision[steps_c - 1] ne 1
  let faults = faults + 1
end
if decision[steps_c] ne 1
  let faults = faults + 1
end
if decision[count - 1] ne 0
  let faults = faults + 1
end

* a failed sample stops the run rather than print a figure
if faults + wrong gt 0
  echo "sa_offset: $&faults failed checks and $&wrong wrong decisions"
  quit 1
end
let hysteresis_mv = cross_up - cross_down
echo "sa_offset: threshold $&cross_down mV falling and $&cross_up mV rising, $&hysteresis_mv mV apart"
echo "offset_mv = $&offset_mv"
.endc
.end
