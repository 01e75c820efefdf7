* solver breakpoints across the comparator strobe
* put a breakpoint every 0.1 ns from 0.5 to 1.6 ns after clk starts to fall (tfall, then every period):
* phc rises 0.90 ns (ff_hot) to 1.21 ns (ss_cold) after it, and without these one solver step of up to
* 0.55 ns could cross the strobe and the start of the StrongARM's regeneration; each source drives only
* its own resistor, nothing in the IP
vbrk1 brk1 0 pulse(0 1 {tfall + 0.5n} 0.1n 0.1n 0.1n {period})
rbrk1 brk1 0 1k
vbrk2 brk2 0 pulse(0 1 {tfall + 0.9n} 0.1n 0.1n 0.1n {period})
rbrk2 brk2 0 1k
vbrk3 brk3 0 pulse(0 1 {tfall + 1.3n} 0.1n 0.1n 0.1n {period})
rbrk3 brk3 0 1k

* put a breakpoint every 0.35 ns from 3.2 to 11.6 ns after clk rises, where ph1e rises and clears the
* clock generator's strobe latch: a rejected long step across that edge left the latch's other stable
* state as the next Newton start, and the latch then flipped before ph1e rose and sent a runt strobe
vbrk4 brk4 0 pulse(0 1 {tfall - period/2 + 3.2n} 0.35n 0.35n 0.35n {period})
rbrk4 brk4 0 1k
vbrk5 brk5 0 pulse(0 1 {tfall - period/2 + 4.6n} 0.35n 0.35n 0.35n {period})
rbrk5 brk5 0 1k
vbrk6 brk6 0 pulse(0 1 {tfall - period/2 + 6.0n} 0.35n 0.35n 0.35n {period})
rbrk6 brk6 0 1k
vbrk7 brk7 0 pulse(0 1 {tfall - period/2 + 7.4n} 0.35n 0.35n 0.35n {period})
rbrk7 brk7 0 1k
vbrk8 brk8 0 pulse(0 1 {tfall - period/2 + 8.8n} 0.35n 0.35n 0.35n {period})
rbrk8 brk8 0 1k
vbrk9 brk9 0 pulse(0 1 {tfall - period/2 + 10.2n} 0.35n 0.35n 0.35n {period})
rbrk9 brk9 0 1k
