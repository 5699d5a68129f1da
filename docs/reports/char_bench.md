# Characterization benchmark: tt_3p30v_27c

`python -m wardrow.char.bench tt_3p30v_27c` (`make bench`): the whole library (Magic extraction included), one corner, wall time per number of parallel jobs.

Machine: 6 logical CPUs available (8 in all), Intel(R) Xeon(R) Processor; each ngspice process runs on one thread.

| jobs | wall time |
|---:|---:|
| 2 | 177 s (3.0 min) |
| 4 | 117 s (1.9 min) |

Liberty of every run byte-identical: yes.
