# Characterization benchmark: tt_3p30v_27c

`python -m wardrow.char.bench tt_3p30v_27c` (`make bench`): the whole library (Magic extraction included), one corner, wall time per number of parallel jobs.

Machine: 4 logical CPUs available (8 in all), Intel(R) Xeon(R) Processor @ 2.50GHz; each ngspice process runs on one thread.

| jobs | wall time |
|---:|---:|
| 2 | 817 s (13.6 min) |
| 4 | 453 s (7.5 min) |

Liberty of every run byte-identical: yes.
