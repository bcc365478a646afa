# Sequencer

The sequencer (`rtl/tonslope_sequencer.sv`) runs the channel from the 1 MHz clock. It steps each conversion through its phases, counts the two reads on a 10-bit signed up/down counter, trims the ramp at power-up and hands you an 8-bit code. One step is one clock, and a conversion takes 667 steps (667 µs).

## Ports

| Port | Direction | Reset value | Description |
|---|---|---|---|
| clk | in | | 1 MHz clock, also the ramp's step |
| rst_n | in | | asynchronous reset, low active |
| convert | in | | conversions follow one another while high |
| trim_load | in | | when high at the end of the settle clocks, trim_in is taken and the search is skipped |
| trim_in[4:0] | in | | trim word to load |
| cmp | in | | comparator output, high while the ramp is above the node, sampled by one flop |
| rst | out | 1 | node reset switch |
| pd_int, pd_clamp | out | 0, 1 | photodiode to the node or to the clamp |
| cal_int, cal_dump | out | 0, 1 | calibration current to the node or to the dump |
| ramp_pre, ramp_run | out | 1, 0 | ramp precharge and run |
| trim[4:0] | out | 16 | ramp trim word |
| code[7:0] | out | 0 | last result |
| valid | out | 0 | high for one clock when code is new |
| calibrated | out | 0 | high once the trim word is final |

Every analog control is high active at its switch. pd_int and pd_clamp are never high together, nor are cal_int and cal_dump.

## Start-up and trim search

After rst_n rises the sequencer waits 64 clocks for the bias to settle, then runs one conversion whose result is discarded, because it has no preceding precharge. The search then sets the trim word from its top bit down. For each bit the trial word (the bits kept so far plus this one) drives trim, and the sequencer runs a pair of conversions: A with the 500 pA calibration current on the node through reset and integration, and B with it dumped. The signed difference of their counts, A − B, should be 128 at the right word. A larger word gives a faster ramp and fewer codes. A far step, whose difference lies more than 3 codes from 128, is decided on its one pair: the bit is kept when A − B ≥ 128.

A close step, whose difference lies within 3 codes of 128 (125 to 131), is too close to decide on one noisy pair. The sequencer then runs 31 more pairs at the same trial word and keeps the bit when the sum of all 32 differences is at least 4076. That is 32 × 128 less half a trim step (0.64 code a pair, 20 in the sum), so that a close step keeps the bit when its mean difference is at least 127.375 and the search ends on the nearer word. A steady photocurrent below 400 pA cancels in A − B, so you need not darken the sensor during the search.

Conversions during the search deliver no valid. trim shows each trial word during its pairs, and takes its final value in the result step of the last pair, when calibrated rises. The word then holds until the next reset.

One trim step moves A − B by about 1.3 codes, so the last bit's decision is nearly always close, and a typical search has one to three close steps. Only at either end of the trim range can every step be far.

| Event, from the rise of rst_n | Time |
|---|---|
| first conversion starts | 65 µs |
| calibrated, with trim_load high | 0.73 ms |
| calibrated, search with no close step (5 pairs) | 7.40 ms |
| calibrated, search with one, two or three close steps | 48.8, 90.1 or 131.5 ms |
| calibrated, search with every step close (160 pairs) | 214.2 ms |

## Conversions

While convert is high, conversions follow one another, one code every 667 µs. The first conversion after each rise of convert is discarded, so the first code comes about 1.34 ms after the rise and then every 667 µs. A one-clock pulse on convert gives exactly one code. When convert falls, the conversion in progress finishes and delivers its code. A convert request that arrives during the search is held and served once calibrated is high. The search's own conversions stand in for the discarded one.

The code is the signal read's count less the reset read's count, limited to 0 to 255. valid is high for the clock of the result step, and code holds until the next result.

## Loading a trim word

If trim_load is high when the 64 settle clocks end, trim_in is taken at once, the search is skipped, and calibrated rises at the end of the discarded power-up conversion. trim_in must be steady from the time trim_load rises.

Once calibrated is high, each later rise of trim_load takes trim_in at once and discards the conversion in progress, or the next one if the sequencer is idle. A rise while calibrated is low is ignored, so it cannot cut into the search.

## Synchronisers

convert and trim_load each pass two flip-flops on clk, reset by rst_n, so you may drive them from any clock. A level must be held for at least one clock period to be seen, and reaches the sequence two to three clocks after it changes. trim_in is not synchronised, because it is sampled only while trim_load has been high for two clocks. cmp passes one flop before the counter, so that the count and its stop flag always see the same sample, and a whole clock period resolves a metastable one. Both reads count the sample taken as their ramp starts, which cancels in the code. rst_n is applied asynchronously and must be released synchronously to clk or well clear of its rising edge.
