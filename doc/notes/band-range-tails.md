# Band range against the mismatch tails

## Failure

With the control window of the note on the control window and the band plan before it (R1
legs of 2/7, 4/7 and 8/7 of a base of 1/178.75 S), the duty bench left 1, 5 and 5 of its 30
seeds unserved at tt, ss and ff, with the least count margin at -1.83, -11.14 and -15.02 counts
(attempt 1 below). At ss the unserved seeds run band 7 too slowly for 7 GHz, and at ff band 0
too fast for 4 GHz, each with no band beyond it.

## Cause

The seeds' frequency at the preset tap spreads far more than the ring's own offsets explain.
Runs of the duty bench's oscillator deck at the preset tap with the same 30 draws, with offsets
on all devices and then on one group of devices at a time (ss and ff, before the changes of this
note, schematic), gave the log spread of the frequency against the nominal circuit. They were
made by a script outside the tree that called the duty bench's own deck and draws, and the
script is not kept; the duty bench now prints the spread at the end bands itself.

| Offsets on | ss band 0 | ss band 7 | ff band 0 | ff band 7 |
|---|---|---|---|---|
| every device, mean and sigma | -0.027, 0.135 | -0.066, 0.124 | -0.065, 0.179 | -0.118, 0.169 |
| V-I converter | 0.162 | 0.148 | 0.208 | 0.222 |
| ring | 0.045 | 0.030 | 0.063 | 0.038 |
| bias | 0.054 | 0.043 | 0.088 | 0.058 |
| follower pair and load | 0.070 | 0.057 | | |
| vc/R1 source and copy | 0.114 | 0.049 | | |
| vn and vp diodes | 0.099 | 0.055 | | |
| reference of the band steps | 0.000 | 0.076 | | |
| I_R2 mirrors | 0.035 | 0.027 | | |
| I_min mirror | 0.037 | 0.010 | | |

The spread is skewed toward slow, because the ring's current is the difference of the copy of
vc/R1 and I_R2. The slowest seed (seed 27, unserved at tt, ss and ff in the attempts below
until the last) draws -62 mV on the reference's pmos diode, a single device whose current sets
every band step's share of I_R2. A seed three sigma out on the
fast side at ff runs band 0 at 1.60 times nominal (mean -0.065, sigma 0.179), and one on the
slow side at ss runs band 7 at 0.645 of nominal (mean -0.066, sigma 0.124).

Against the controller's bounds (band 0 high 93, band 7 low 57 over every parameter file), that
asks for band 0 at ff at or under 58 counts at the tap (3.6 GHz, about 0.64 of the base
conductance before), and band 7 at ss at 88 counts or more (9.6 GHz at 0.327 V, 1.38 times the
frequency before; the ring at ss gives 1.5 times the frequency for twice the current, so about
5 times the old base conductance). The span from band 0 to band 7 is then about 7.8. The
search keeps the highest band whose count is at most 64 and steps once to a neighbour, so the
step between neighbours must stay under the ratio of a band's bounds, 1.39 to 1.69. Three
binary-weighted legs can give at most rho^3 + 2 rho^2 - 2 for a largest step rho (the legs
rho - 1, rho^2 - 1 and rho (rho + rho^2 - 1) - 1 of the base), which is 5.25 at rho = 1.45, so
no band plan of three legs covers both tails. Eight evenly spaced bands would need a step of
1.34 and a decoded leg for each band. The top band then runs the ring at about 11 GHz at the
window's top when slow and cold, where clkbuf passes only part of the edges (below).

## Attempts

Each attempt was run with the duty bench at tt, ss and ff (`signoff sim signoff/adaslope.toml
duty --corner CORNER`, schematic) after the model bench had rewritten every parameter file and
the controller's tables.

| Attempt | Unserved seeds, tt / ss / ff | Least count margin | Least Kvco/N against nominal |
|---|---|---|---|
| 1: window and pump only, legs 2/7, 4/7, 8/7 of 1/178.75 S | 1 / 5 / 5 | -1.83 / -11.14 / -15.02 | 0.841 / 0.818 / 0.814 |
| 2: base 0.643 of it, legs 0.6, 1.56 and 4.06 of the base, source and copy 1.45 times wider | 2 / 1 / 0 | -5.03 / -0.71 / 0.12 | 0.793 / 0.729 / 0.706 |
| 3: base 0.714 of it, legs 0.45, 1.10 and 2.70 of the base, source and copy 1.25 times wider | 1 / 1 / 0 | -0.37 / -8.23 / 0.02 | 0.776 / 0.780 / 0.494 |
| 4: attempt 3 with the reference of the band steps in units | 0 / 0 / 0 | 0.23 / 1.17 / 0.01 | 0.776 / 0.760 / 0.760 |

Attempt 2 covers ff and nearly ss, but its step of 1.6 from band 3 to band 4 is wider than
the bounds of band 4 (56 to 82), so two seeds at tt fall between the bands (counts 85.64 and
87.03 in band 4), and its least Kvco/N falls under the 0.75 row at ss and ff. Slow and cold its
band 7 runs the ring at 11.15 GHz at the window's top, where clkbuf passes only 4.38 GHz, so the
model bench's fit fails there. Attempt 3 keeps the top band under about 10 GHz slow and cold
(9.67 GHz at the window's top), serves ff with a margin of 0.02 counts, and leaves seed 27
unserved at tt and ss. At ff that seed is served in band 7 at 0.494 of the nominal Kvco/N,
under the 0.75 row that the tree met before.

Attempt 4 is the built design. Its reference (the rg diode, the equal pair, both shares of the
sum and the diode that the band steps copy) is in units of four, or three for the 3-fin rising
share, which adds 23 devices and leaves the nominal lines unchanged. It serves every seed at
every corner, with margins of 0.23, 1.17 and 0.01 counts, and keeps the least Kvco/N at 0.760
or more. It does not cover a seed three sigma out: at ff the seeds' spread in band 0 (mean
-0.032, sigma 0.183 over the 28 seeds that counted it) puts such a seed at 104.26 counts against
band 0's bound of 93 (tail_margin_4ghz -11.26, duty bench at ff). At ss only the 8 slowest
seeds count band 7, so the bench's spread there (sigma 0.029) stands for those seeds alone and
not for the tail.

The loop is unchanged in the figures that it had met (loop, model and pin benches at tt, ss and
ff, see README). The trimmed loop gain moved with the band plan: 0.848 to 1.144 at tt, 0.876 to
1.154 at ss and 0.869 to 1.076 at ff, so the least at tt and the greatest at ss miss the 0.85
to 1.15 rows, which stand in the pending list for the pump trim.

What is left is the three-sigma tail. Either the band network gets a decoded leg for each band
with even steps of about 1.34 and clkbuf a faster path for the top band when slow and cold, or
the converter's follower, source and copy get more units (the largest shares of the spread in
the table above), at loop-bench time.

Four logic bench cases assumed the earlier band plan and were moved with it: below_bottom now
asks for 1.33 GHz at N = 16 (12 ns), under every corner's lowest band (13 ns since the decoded
legs, note on the logic bench cases on the decoded legs); open_loop holds band 4,
which reaches 7 GHz at tt inside its bounds where band 5 no longer does; lock_4ghz_ff takes its
expected band from the bench's own replay of the search on each parameter file (band 0 at ff,
band 2 after the neighbour step with passives high); and offset_n16 moves the ff lines 45 mV
down, because 45 mV up now ends the search in band 1. The logic bench passes 38 of 38 cases.
