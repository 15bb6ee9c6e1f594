# Corner crossings

The specification holds qsmult at nine corners, all at 1.8 V with IBIAS at 1 uA. The crossings
below take the block's schematic to the combinations a designer expects to hurt: the slow and
cold corners, fast and hot, the supply at 1.62 V (for the datasheet, outside the specification's
range), and IBIAS at 0.9 and 1.1 uA against ss -40 C and ff 85 C. The block has no resistors or
capacitors, so there is no crossing of passives against transistors.

Each case ran the two shortest benches once, outside CI: dcgrid (fit, coefficient, iin_term,
zero_terms and pin_voltage rows) and ac at Io = 0 (the bandwidth row's least point at every
corner). The run is `sh studies/crossings/run.sh` at afc921f, which calls `signoff sim
signoff/qsmult.toml BENCH --schematic --corner C [--at vdd=1.62] [--at ibias_ua=I]` for each case
and keeps each output in studies/crossings/results/.

## Results

| case | VDD (V) | IBIAS (uA) | fit (% FS) | c3 (1/uA) | c1 | zero terms (% FS) | largest pin (V) | bandwidth, Io = 0 (kHz) |
|---|---|---|---|---|---|---|---|---|
| ss -40 C | 1.8 | 1.0 | 0.573 | 0.6012 | 0.0768 | 0.777 | 0.893 | 377.7 |
| sf -40 C | 1.8 | 1.0 | 0.614 | 0.6031 | 0.0773 | 1.467 | 0.843 | 429.9 |
| fs -40 C | 1.8 | 1.0 | 0.631 | 0.6005 | 0.0800 | 0.098 | 0.902 | 370.1 |
| ff 85 C | 1.8 | 1.0 | 0.243 | 0.5887 | 0.0791 | 0.485 | 0.852 | 276.8 |
| ff 85 C | 1.62 | 1.0 | 1.286 | 0.5807 | 0.0689 | 0.554 | 0.852 | 301.2 |
| ss -40 C | 1.62 | 1.0 | 0.788 | 0.6341 | 0.0782 | **3.113** | 0.893 | 286.0 |
| ss -40 C | 1.8 | 0.9 | 1.111 | 0.6696 | 0.0800 | 0.630 | 0.892 | 379.3 |
| ss -40 C | 1.8 | 1.1 | 0.281 | 0.5437 | 0.0750 | 0.948 | 0.893 | 379.8 |
| ff 85 C | 1.8 | 0.9 | 0.585 | 0.6598 | 0.0836 | 0.550 | 0.851 | 268.4 |
| ff 85 C | 1.8 | 1.1 | 0.156 | 0.5290 | 0.0764 | 0.410 | 0.853 | 286.2 |

Limits: fit 2 % FS at most, c3 0.503744 to 0.681536 /uA, c1 0.0629 to 0.0851, zero terms 2 % FS at
most, pin voltage 1.45 V at most, bandwidth 100 kHz at least. The 1.8 V rows at IBIAS = 1 uA
repeat the signoff corners and agree with the nine-corner run of the spec rows.

## Findings

Every case inside the specification's ranges meets every row, so no row was added to the
project's configuration and nothing was mended.

The coefficient follows 1/IBIAS as the translinear law says. Against IBIAS = 1 uA, c3 rises by
11.4 % (ss -40 C) and 12.1 % (ff 85 C) at 0.9 uA, where 1/0.9 gives 11.1 %, and falls by 9.6 % and
10.1 % at 1.1 uA, where 1/1.1 gives 9.1 %. At IBIAS = 0.9 uA c3 keeps 1.8 % of margin to the
upper limit at ss -40 C. The corner with the largest c3 at 1 uA, sf -40 C (0.6031 /uA), was not run
at 0.9 uA; scaled by the 11.4 % seen at ss -40 C it would reach 0.672 /uA, inside the row. c1 moves
by 4 to 6 % between 1.0 and 0.9 uA, far less than c3.

At 1.62 V the block still multiplies, with the fit inside its row at both corners. At ss -40 C
the zero terms reach 3.11 % FS, over the 2 % FS of the stretch row, and at ff 85 C c1 falls to
0.0689, 7 % under the law's 0.074 and inside its row. The specification holds VDD at 1.8 V, so neither is a missed row. The
datasheet states both, and the ss -40 C case at 1.62 V is listed in the project's pending list as
a miss.
