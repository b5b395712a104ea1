# Modulator and behavioural loop: design failures

## Unknown modulus word after reset

In the first co-simulated loop the word went to X one cycle after reset was released, and the divider counted garbage. The reset pulse covered only the first falling edge of ref_clk, so the accumulators, which reset on the rising edge, never left their unknown state. The bench now holds rst_n low over the first rising edge and releases it before the next falling edge.

## Divider stand-in counting every fourth oscillator edge

The XSPICE counter advanced only once in four oscillator cycles. In ngspice 45 a d_dff adds its own rise_delay and fall_delay (1 ns by default) to clk_delay, so the state arrived three oscillator edges late. Every flop model in spice/behavioural.sp now sets rise_delay and fall_delay as well.

## Loop filter discharging at the start

With C1 on the pump node and R1 to ground, the initial condition put the preset voltage on both plates' node and R1 drained C1 through the first nanoseconds, which pulled vtune 110 mV away from the preset. R1 now sits between the pump node and C1, so the preset voltage is the DC state of every filter node.
