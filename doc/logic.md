# Control logic

The control logic (rtl/, top kasdeg_ctrl) starts the synthesiser, searches its band, closes the
loop, detects lock and its loss, and drives the divider's modulus and the pump's cancellation DAC.
The sequencer, band search, lock detector and registers run on the rising edge of ref_clk. A small
stage on the falling edge of ref_clk releases the divider and enables the detector. The modulator,
the cancellation word and the divider's edge counter run on fdiv, the retimed divider output.
model/control.py is a copy of the logic in Python, flop for flop, which the loop model uses and
which the tests compare with the RTL at every clock edge.

## Ports

| port | direction | clock | function |
|---|---|---|---|
| ref_clk | in | | 125 MHz reference |
| rst_n | in | ref_clk | asynchronous reset, released synchronously by the host |
| enable | in | asynchronous | starts the cold lock on its rising edge and powers down on its falling edge |
| chan_word[28:0] | in | ref_clk | N in 5.24 fixed point; a change starts a hop |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | ref_clk | register writes, taken on the rising edge |
| reg_rdata[7:0] | out | | register read, combinational on reg_addr |
| lock, lol, err | out | ref_clk | lock, sticky loss of lock, calibration error |
| band[3:0] | out | ref_clk | oscillator band, code 0 the highest |
| bias_en | out | ref_clk | bias and oscillator enable |
| preset | out | ref_clk, falling | pump preset switch, holds vctrl at the search point |
| pfd_en | out | ref_clk, falling | detector enable |
| div_rst | out | ref_clk, falling | divider reset, high holds the divider |
| p[3:0] | out | fdiv | modulus less 16 |
| dac[6:0] | out | fdiv | cancellation word: bit 6 set for down charge, bits 5:0 the magnitude in 1/64 of an oscillator period |
| icp[3:0] | out | ref_clk | pump current code |
| dac_trim[7:0] | out | ref_clk | DAC unit-current trim |
| fdiv | in | | divider output |
| pe_wide | in | asynchronous | detector's lock-window flag for the last reference cycle |
| vc_lo, vc_hi | in | asynchronous | vctrl window comparators (0.25 and 0.95 V) |

## Registers

Frequencies in the hop, reach and latency fields are in units of 2^16 channel-word steps
(0.488 MHz), which is 1/16 of a count in a 256-cycle window at divide-by-16.

| address | register | bits | reset | function |
|---|---|---|---|---|
| 0x0 | ctrl | 3:0 | 2 | pump code, 300 uA |
| | | 4 | 0 | auto relock on loss of lock |
| | | 5 | 1 | dither enable (modulator fraction) |
| | | 6 | 1 | cancellation enable |
| | | 7 | 0 | force search, clears itself |
| 0x1 | hop | 7:0 | 26 | hop window, 12.7 MHz |
| 0x2 | band | 3:0, 4 | 0 | override band and override enable (the search is skipped) |
| 0x3 | lockcfg | 6:0 | 49 | search reach, 23.9 MHz |
| 0x4 | dacgain | 7:0 | 128 | DAC trim, on dac_trim |
| 0x5 | latency | 5:0 | 19 | divider restart latency in 1/16 of a count |
| 0x8 | status (read) | 5:0 | | lock, lol, err, retried, vc_lo, vc_hi; writing 1 to bit 1 clears lol |
| 0x9 | bandrd (read) | 3:0 | | band in use |
| 0xA | state (read) | 2:0 | | sequencer state: off, bias, search, close, lock wait, locked, hop, error (0 to 7) |

The reset values are the RESET_ localparams of kasdeg_regs.sv, which model/control.py reads.

## Lock sequence

| step | length | outputs |
|---|---|---|
| off | while enable is low | everything off, divider held |
| bias wait | 128 cycles | bias_en, preset |
| band search | 1,080 cycles (7 count windows) | preset, modulus 16, divider restarted for each window |
| loop close | 32 cycles | preset, divider held with the modulus loaded |
| lock wait | at least 256 cycles | detector enabled, divider running |
| locked | | lock |

At the end of loop close, preset falls, pfd_en rises and div_rst falls together on a falling
reference edge, 4 ns after the rising edge. The divider's first edge comes 18 to 19.5 oscillator
periods (5.1 to 5.5 ns) later, 1.1 to 1.5 ns after the next reference edge, so the detector sees
both first edges.

Each count window holds the band for 4 cycles, releases the divider on a falling edge for exactly
64 or 256 cycles and holds it again on a falling edge, then waits 3 cycles for the count to pass
the synchroniser. A window's count c is turned into a frequency estimate of 16c + latency - 8
units, corrected for the restart latency and centred on half a count. The four 64-cycle windows
make a binary search from band 8 that keeps the band under test when its estimate is at least the
target less 31 units (15.1 MHz). The chosen band and both neighbours are then counted over 256
cycles and the nearest is kept. The search fails when the nearest misses the target by more than
the reach, or at the first window when the count is below half the expected count (the oscillator
check). A failure is retried once, and a second failure holds err until enable falls. A channel
word written during the search restarts it.

## Lock detection

Lock is declared when the lock-window flag has been clear for 256 consecutive cycles and the
difference between the reference edges and the divider edges counted since loop close is zero. The
divider edges are counted in Gray code on fdiv and captured on the falling reference edge, about
4 ns from both clocks' rising edges in lock, through two flops. Loss of lock is raised when the
difference reaches two, when the flag is set in 8 of the last 16 cycles, or when a comparator has
been tripped for 128 cycles. The last two conditions are ignored for 127 cycles after loop close.
Lock falls on any of them, and lol stays set until it is cleared through the status register.
A divider released a reference cycle late pairs its edges one reference edge late, and the
difference then stays at one while the flag is clear. The first time the flag has been clear for
256 cycles with the difference at one either way, that difference becomes the baseline against
which lock and loss of lock are judged until the loop is opened again.

A band holds lock only while vctrl stays inside 0.25 to 0.95 V. The oscillator's frequency falls as
the die warms, so a large change of temperature after a search can take vctrl out of that window
and raise lol; the host then searches again (ctrl bit 7) or sets automatic relock (ctrl bit 4)
beforehand.

## Hops

A new channel word is judged against the latency-corrected 256-cycle estimate of the band in use,
never against the previous word. Within the hop window the band is kept, and the word is passed to
the modulator through the handshake. Otherwise the neighbour towards the target is taken when the
latest search counted it over 256 cycles and its estimate holds the target within the window. The
loop is then closed again from the preset. In every other case the search runs again. After a hop
that keeps the band, lock is declared again after 256 clean cycles.

## Clock domains

The channel word crosses into the fdiv domain by a hold-and-toggle handshake: the held word changes
only after the last toggle has been acknowledged, and the fdiv side takes it two fdiv edges after the toggle.
While the divider is held, the modulus comes from the held word's integer part and the modulator is
in reset. The fraction reaches the modulator on the first divider edge, so the first division cycle
after release has no fraction.

The falling-edge stage (div_rst, pfd_en, preset, the counter clear and the modulator hold) is fed
from rising-edge logic through half-cycle paths. div_rst, the counter clear and the modulator hold
also serve as asynchronous resets of fdiv flops. They are released while the divider is held, at
least 5 ns before the first divider edge, so their recovery to fdiv is met by construction and is
not timed. The flow constrains fdiv at 7.2 ns in lock (modulus 26 at 3.6 GHz) and at 3.8 ns during
the search.

The cancellation word changes on the divider edge after the modulator presents its residue, so it
holds through the division cycle whose phase error that residue describes, because the divider
takes a new modulus at the start of its next cycle. A simulation-only assertion flags a residue
that leaves the DAC's range.

## Size

Yosys synth, flattened and mapped to the kit's typical standard cells (dfflibmap and abc), gives
1,979 cells, against a budget of 2,000.
