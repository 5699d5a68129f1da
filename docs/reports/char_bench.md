# Characterization benchmark: tt_3p30v_27c

`python -m wardrow.char.bench tt_3p30v_27c` (`make bench`): the whole library (Magic extraction included), one corner, wall and CPU time per number of parallel jobs.

Machine: 4 logical CPUs available (8 in all), Intel(R) Xeon(R) Processor; each ngspice process runs on one thread; load average 18.5 at the end (other work on the machine stretches the times).

| jobs | wall time | CPU time | layouts / extraction / simulation (wall, s) |
|---:|---:|---:|---|
| 2 | 2129 s (35.5 min) | 2669 s | 0.5 / 47.9 / 2079.6 |
| 4 | 1008 s (16.8 min) | 2663 s | 0.6 / 25.6 / 980.5 |

Layouts come from `build/cache/layouts` when the library was generated before from the same inputs (`make` does it); the first run generates them.

Liberty of every run byte-identical: yes.

Largest difference to the committed `lib/wr33_tt_3p30v_27c.lib` (`python -m wardrow.char.compare`):

| table | largest relative difference | where |
|---|---:|---|
| capacitance | 1.79 % | wr33_o211ai_2 A2 |
| delay | 1.23 % | wr33_nand4_1 A->Y default cell_rise[6, 0] |
| energy | 191.36 % | wr33_nor3_1 C->Y default fall_power[0, 0] |
| energy (of table max) | 2.81 % | wr33_and3_4 A->Y default fall_power[0, 5] |
| leakage | 0.00 % | wr33_a211oi_1 when !A1&!A2&!B1&!C1 |
| transition | 0.89 % | wr33_mux2_2 A0->X default fall_transition[5, 1] |
