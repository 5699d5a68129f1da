# Characterization benchmark: tt_3p30v_27c

`python -m wardrow.char.bench tt_3p30v_27c` (`make bench`): the whole library (Magic extraction included), one corner, wall time per number of parallel jobs.

Machine: 6 logical CPUs available (8 in all), Intel(R) Xeon(R) Processor @ 2.50GHz; each ngspice process runs on one thread.

| jobs | wall time |
|---:|---:|
| 2 | 584 s (9.7 min) |
| 4 | 384 s (6.4 min) |

Liberty of every run byte-identical: yes.
