# sinc3 decimator

`rtl/sinc3.sv` turns the modulator's bitstream into 22-bit words at fs / 128. It is a CIC (cascaded
integrator-comb) filter of order 3: three integrators at fs, decimation by 128, and three combs. Its
response is the 382-tap kernel of three 128-long boxcars convolved, with |H(f)| = |sin(128 pi f / fs) /
(128 sin(pi f / fs))|^3 for a unit-gain kernel.

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | the modulator's clock, fs = 4 MHz or 1 MHz |
| rst_n | in | 1 | reset, active low, asynchronous assertion |
| bs | in | 1 | the modulator's dout; 1 counts +1 and 0 counts 0 |
| dout | out | 22 | the word, unsigned, 0 to 2^21 |
| dvalid | out | 1 | high for one clk period when dout holds a new word |

## Timing

| event | when |
|---|---|
| bs taken | every clk rising edge after reset is released |
| bs must be steady | around clk rising; the modulator changes dout within 10 ns after clk falls (1.82 ns at ss_cold in the clean-clone CI run of commit 828ce1d) and holds it until the next falling edge, so bs is steady from at least 115 ns before each clk rising edge (fast mode) to 125 ns after it |
| dout and dvalid change | after clk rising, one register delay |
| new word | after the rising edge that takes bit 128 m + 127, counting from 0 after reset |
| dout holds | from that edge for 128 clocks, until the next word |
| dvalid | high for the one clock that follows that edge |

Phase 1 is clk high and the comparator strobe follows clk falling, so you take bs on clk rising, when it
has been steady for half a period.

## Word and alignment

Word m after reset, with x[n] the n-th bit taken after reset (x[n] = 0 before it), is

    dout(m) = sum over k = 0 .. 381 of h[k] * x[128 m + 127 - k],   h = box128 * box128 * box128

so word 0 already comes out 128 clocks after reset, from bits 0 to 127 alone, and word 2 is the first with
a full 382-bit history.

| quantity | value |
|---|---|
| scale | dout = 2^21 times the weighted density of ones; all ones give 2^21 = 128^3, all zeros 0 |
| modulator input | on average dout = 2^20 (1 + u), with u the differential input over 1 V full scale |
| group delay | 190.5 input clocks, 1.49 output words |
| latency | 0 clocks from the last bit of a word to dout; the word is registered at that bit's edge |
| first words after reset, all ones | 357760, 1755776, then 2097152 |
| settling after reset or a step | 3 words (382 bits) |

## Registers

| register | width | rate | purpose |
|---|---|---|---|
| integrator1, integrator2, integrator3 | 22 | fs | running sums, modular (two's complement wrap-around) |
| phase | 7 | fs | counts 0 to 127; the combs run when it reads 127 |
| comb1_delay, comb2_delay, comb3_delay | 22 | fs / 128 | the comb stages' previous values |
| dout | 22 | fs / 128 | the word |
| dvalid | 1 | fs | the strobe |

Yosys maps them to 162 flip-flops. The integrators wrap, and the wrap cancels in the combs because every
register is as wide as the word's range (0 to 2^21 needs 22 bits); a register one bit shorter gives wrong
words, which is the planted fault `tests/faults/decimator_short.patch`. The three integrators add in one
clock and the three combs subtract in one clock, a chain of six 22-bit adders, short against the 250 ns
clock.

## Reset

| state | behaviour |
|---|---|
| rst_n low | every register clears at once; dout = 0 and dvalid = 0; bs is ignored |
| rst_n rising | the next clk rising edge takes bit 0, with zero history |
| reset in mid-word | the part word is dropped; the next word is word 0 of the new history |

Release rst_n away from clk rising, as the bench does, 2 ns after clk falls.

## Benches

`python3 rtl/tb/decimator_bench.py` compiles both Icarus benches and prints `failures = N` and
`reset_failures = N`; it exits non-zero when Icarus fails or an input is missing or garbled.

| bench | what it does |
|---|---|
| `rtl/tb/tb_sinc3.sv` | drives a case file (one line a clock: 0, 1, r for a one-clock reset, or a # comment), sets bs 2 ns after clk falls, and compares every word with the words that `rtl/tb/sinc3_reference.py` computes by direct convolution with the kernel; a word that differs, is missing or is extra, a bad line, and an input that compares no word each count as a failure |
| `rtl/tb/tb_sinc3_reset.sv` | powers up with rst_n and bs unknown, resets between edges, in mid-word with bs unknown and while clk is high, and counts the clk edges at which any bit of dout or dvalid is x or z |

The inputs are `tests/cases/decimator_*.txt` (written by `rtl/tb/decimator_cases.py`: both full scales,
alternating bits, densities 1/4, 5/8, 1/3 and 3/1000, seeded random bits, and resets) and the model's
bitstream `build/model/bitstream.txt`.
