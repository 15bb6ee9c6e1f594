# Corner crossings

The specification holds qsmult at nine corners, all at 1.8 V with IBIAS at 1 uA. The crossings
below take the block's schematic to the combinations a designer expects to hurt: the slow and
cold corners, fast and hot, the supply at 1.62 V (for the datasheet, outside the specification's
range), and IBIAS at 0.9 and 1.1 uA against ss -40 C and ff 85 C.

Each case ran the three shortest benches once, outside CI: dcgrid (fit, coefficient, iin_term,
zero_terms and pin_voltage rows), ac at Io = 0 (the bandwidth row's least point at every corner) and
hold (the 40 us transient from the DC point with constant inputs). The run is
`sh studies/crossings/run.sh` at f6e7296, on the block with its follower loops compensated
(*Squarer study*, section "Stability"), which calls `signoff sim signoff/qsmult.toml BENCH
--schematic --corner C [--at vdd=1.62] [--at ibias_ua=I]` for each case and keeps each output in
studies/crossings/results/. The block's capacitors are nfet gates, which follow the transistor
corners, and it holds no resistor, so there is no crossing of passives against transistors.

## Results

| case | VDD (V) | IBIAS (uA) | fit (% FS) | c3 (1/uA) | c1 | zero terms (% FS) | largest pin (V) | bandwidth, Io = 0 (kHz) | hold (% FS) |
|---|---|---|---|---|---|---|---|---|---|
| ss -40 C | 1.8 | 1.0 | 0.516 | 0.6087 | 0.0726 | 0.722 | 0.893 | 69.0 | 6.3e-5 |
| sf -40 C | 1.8 | 1.0 | 0.550 | 0.6099 | 0.0731 | 1.468 | 0.842 | 68.6 | 4.8e-6 |
| fs -40 C | 1.8 | 1.0 | 0.563 | 0.6062 | 0.0756 | 0.147 | 0.902 | 70.6 | 8.3e-8 |
| ff 85 C | 1.8 | 1.0 | 0.171 | 0.5839 | 0.0731 | 0.640 | 0.852 | 51.4 | 4.3e-7 |
| ff 85 C | 1.62 | 1.0 | 1.650 | 0.5762 | 0.0662 | 0.471 | 0.852 | 43.7 | 5.7e-7 |
| ss -40 C | 1.62 | 1.0 | 0.772 | 0.6357 | **0.0904** | **3.372** | 0.893 | 77.8 | 1.3e-6 |
| ss -40 C | 1.8 | 0.9 | 1.058 | 0.6776 | 0.0754 | 0.562 | 0.892 | 65.3 | 4.3e-6 |
| ss -40 C | 1.8 | 1.1 | 0.224 | 0.5506 | 0.0713 | 0.910 | 0.893 | 72.7 | 4.6e-6 |
| ff 85 C | 1.8 | 0.9 | 0.417 | 0.6545 | 0.0769 | 0.709 | 0.851 | 49.1 | 4.6e-6 |
| ff 85 C | 1.8 | 1.1 | 0.210 | 0.5248 | 0.0707 | 0.586 | 0.853 | 53.7 | 3.2e-6 |

Limits: fit 2 % FS at most, c3 0.503744 to 0.681536 /uA, c1 0.0629 to 0.0851, zero terms 2 % FS at
most, pin voltage 1.45 V at most, bandwidth 100 kHz at least, hold 2 % FS at most. The 1.8 V rows at
IBIAS = 1 uA repeat the signoff corners and agree with the nine-corner run of the spec rows.

## Findings

Every case holds its DC point, at 1.62 V and at either IBIAS too. Every case inside the
specification's ranges meets every row but bandwidth, which misses at Io = 0 at every corner as in
the nine-corner run (qsmult:spec:bandwidth/schematic in the pending list), so no row was added to
the project's configuration.

The coefficient follows 1/IBIAS as the translinear law says. Against IBIAS = 1 uA, c3 rises by
11.3 % (ss -40 C) and 12.1 % (ff 85 C) at 0.9 uA, where 1/0.9 gives 11.1 %, and falls by 9.5 % and
10.1 % at 1.1 uA, where 1/1.1 gives 9.1 %. At IBIAS = 0.9 uA c3 keeps only 0.57 % of margin to the
upper limit at ss -40 C (0.6776 against 0.681536 /uA). The corner with the largest c3 at 1 uA,
sf -40 C (0.6099 /uA), was not run at 0.9 uA. Scaled by the 11.3 % seen at ss -40 C it would reach
0.679 /uA, inside the row by 0.4 %. c1 moves by 3 to 5 % between 1.0 and 0.9 uA, far less than c3.

At 1.62 V the block still multiplies, with the fit inside its row at both corners (1.650 % FS at
ff 85 C). At ss -40 C the zero terms reach 3.37 % FS, over the 2 % FS of their stretch row, and c1
reaches 0.0904, over the 0.0851 of its stretch row; at ff 85 C c1 falls to 0.0662, inside its row
by 0.0033. The specification holds VDD and IBIAS fixed, so none of these is a missed row. The
datasheet, not built yet, is to state them, and the ss -40 C case at 1.62 V is listed in the
project's pending list as a miss.
