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
