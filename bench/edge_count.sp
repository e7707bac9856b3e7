* edge_count: edge detector alone, 16 input edges against the 16 MHz clock

.include ../circuit/qt_edge.spice
.param vdd=1.2 vddd=1.2
* a conductance floor under nodes that only leakage holds, as in osc.sp
.option gshunt=1e-14

vddd vddd 0 {vddd}
vclk clk 0 pulse(0 {vddd} 0 1n 1n 30.25n 62.5n)
* 16 edges 310 ns apart, so each lands at another phase of the clock
vin in 0 pulse(0 {vddd} 500n 1n 1n 309n 620n 8)
* next stage, one input of the logic
cload edge 0 2f
vhalf half 0 {vddd/2}

xdut vddd 0 in clk edge qt_edge

.tran 0.5n 5.8u
.control
set num_threads=1
* no transient fallback for a failed operating point, as in osc.sp
optran 1 1 1 0 1u 0
save v(edge) v(half)
run
* rising crossings of edge after the flip-flops have settled
let high = v(edge) gt v(half)
let points = length(high)
let pulses = 0
let i = 1
while i < points
  if time[i] gt 400n
    if high[i] gt high[i - 1]
      let pulses = pulses + 1
    end
  end
  let i = i + 1
end
echo "pulses = $&pulses"
.endc
.end
