# Corner crossings

The specification holds qsmult at nine corners, all at 1.8 V with IBIAS at 1 uA. The crossings
below take the block's schematic to the combinations a designer expects to hurt: the slow and
cold corners, fast and hot, the supply at 1.62 V (for the datasheet, outside the specification's
range), and IBIAS at 0.9 and 1.1 uA against ss -40 C and ff 85 C. The block has no resistors or
capacitors, so there is no crossing of passives against transistors.

Each case ran the two shortest benches once, outside CI: dcgrid (fit, coefficient, iin_term,
zero_terms and pin_voltage rows) and ac at Io = 0 (the bandwidth row's least point at every
corner). The run is `sh studies/crossings/run.sh` at 83fa4f3, on the block after its area re-size
(*Area and matching*), which calls `signoff sim
signoff/qsmult.toml BENCH --schematic --corner C [--at vdd=1.62] [--at ibias_ua=I]` for each case
and keeps each output in studies/crossings/results/.

## Results

| case | VDD (V) | IBIAS (uA) | fit (% FS) | c3 (1/uA) | c1 | zero terms (% FS) | largest pin (V) | bandwidth, Io = 0 (kHz) |
|---|---|---|---|---|---|---|---|---|
| ss -40 C | 1.8 | 1.0 | 0.518 | 0.6088 | 0.0711 | 0.943 | 0.893 | 589.9 |
| sf -40 C | 1.8 | 1.0 | 0.553 | 0.6100 | 0.0719 | 1.687 | 0.842 | 757.7 |
| fs -40 C | 1.8 | 1.0 | 0.562 | 0.6063 | 0.0739 | 0.076 | 0.902 | 554.0 |
| ff 85 C | 1.8 | 1.0 | 0.171 | 0.5841 | 0.0718 | 0.438 | 0.852 | 379.1 |
| ff 85 C | 1.62 | 1.0 | 1.654 | 0.5763 | 0.0643 | 0.694 | 0.852 | 458.7 |
| ss -40 C | 1.62 | 1.0 | 0.766 | 0.6348 | 0.0761 | **3.474** | 0.893 | 327.7 |
| ss -40 C | 1.8 | 0.9 | 1.060 | 0.6777 | 0.0740 | 0.765 | 0.892 | 682.7 |
| ss -40 C | 1.8 | 1.1 | 0.226 | 0.5507 | 0.0696 | 1.146 | 0.893 | 544.3 |
| ff 85 C | 1.8 | 0.9 | 0.417 | 0.6547 | 0.0755 | 0.501 | 0.851 | 379.8 |
| ff 85 C | 1.8 | 1.1 | 0.212 | 0.5250 | 0.0695 | 0.574 | 0.853 | 384.1 |

Limits: fit 2 % FS at most, c3 0.503744 to 0.681536 /uA, c1 0.0629 to 0.0851, zero terms 2 % FS at
most, pin voltage 1.45 V at most, bandwidth 100 kHz at least. The 1.8 V rows at IBIAS = 1 uA
repeat the signoff corners and agree with the nine-corner run of the spec rows.

## Findings

Every case inside the specification's ranges meets every row, so no row was added to the
project's configuration and nothing was mended. The same run at afc921f, before the area re-size,
gave the same picture with the zero terms at 3.11 % FS at ss -40 C and 1.62 V.

The coefficient follows 1/IBIAS as the translinear law says. Against IBIAS = 1 uA, c3 rises by
11.3 % (ss -40 C) and 12.1 % (ff 85 C) at 0.9 uA, where 1/0.9 gives 11.1 %, and falls by 9.5 % and
10.1 % at 1.1 uA, where 1/1.1 gives 9.1 %. At IBIAS = 0.9 uA c3 keeps only 0.56 % of margin to the
upper limit at ss -40 C (0.6777 against 0.681536 /uA). The corner with the largest c3 at 1 uA,
sf -40 C (0.6100 /uA), was not run at 0.9 uA. Scaled by the 11.3 % seen at ss -40 C it would reach
0.679 /uA, inside the row by 0.4 %. c1 moves by 4 to 5 % between 1.0 and 0.9 uA, far less than c3.

At 1.62 V the block still multiplies, with the fit inside its row at both corners (1.654 % FS at
ff 85 C). At ss -40 C the zero terms reach 3.47 % FS, over the 2 % FS of the stretch row, and at
ff 85 C c1 falls to 0.0643, 13 % under the law's 0.074 and 0.0014 inside its row. The
specification holds VDD and IBIAS fixed, so none of these is a missed row. The datasheet, not
built yet, is to state them, and the ss -40 C case at 1.62 V is listed in the project's pending list as a miss.
