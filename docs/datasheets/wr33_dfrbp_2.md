# wr33_dfrbp_2

**Worst-state leakage at 125 C (extracted):** tt 3.30 V: **2681 pW** · ss 2.97 V: **997 pW** · ff 3.63 V: not built here (`make char CORNER=ff_3p63v_125c`, then `make datasheets FF125=lib/wr33_ff_3p63v_125c.lib`: docs/library.md)

Q = IQ, Q_N = IQN: IQ takes D at the rising edge of CLK; RESET_B low clears it at once (asynchronous) · 21.60 x 5.88 um = 127.01 um2 (45 sites of 0.48 um) · sizing: rule, 8 stages x1, output inverters x2

![wr33_dfrbp_2 layout, kit layer colours](img/wr33_dfrbp_2.png)
![delay against load, slowest arc](img/wr33_dfrbp_2_delay.svg)

## Leakage per input state and stored value IQ (pW)

| CLK | D | RESET_B | IQ | Q | Q_N | tt 27 C | tt 125 C | ss 125 C |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 1 | 8.42 | 1534 | 564 |
| 0 | 0 | 1 | 0 | 0 | 1 | 8.51 | 1578 | 576 |
| 0 | 0 | 1 | 1 | 1 | 0 | 9.86 | 1814 | 664 |
| 0 | 1 | 0 | 0 | 0 | 1 | 8.46 | 1551 | 569 |
| 0 | 1 | 1 | 0 | 0 | 1 | 9.86 | 1814 | 665 |
| 0 | 1 | 1 | 1 | 1 | 0 | 11.2 | 2049 | 753 |
| 1 | 0 | 0 | 0 | 0 | 1 | 12.4 | 2202 | 817 |
| 1 | 0 | 1 | 0 | 0 | 1 | 12.5 | 2228 | 825 |
| 1 | 0 | 1 | 1 | 1 | 0 | 11.2 | 2044 | 752 |
| 1 | 1 | 0 | 0 | 0 | 1 | 12.4 | 2205 | 819 |
| 1 | 1 | 1 | 0 | 0 | 1 | 12.5 | 2245 | 830 |
| 1 | 1 | 1 | 1 | 1 | 0 | **15.1** | **2681** | **997** |

Worst state per corner in bold (VDD x the current into VSS at the DC operating point; see the Liberty header).

## Transistors (`cells/wr33_dfrbp_2/wr33_dfrbp_2.cdl`)

| device | gate | drain, source | W (um) | L (um) | ng | in parallel |
|---|---|---|---|---|---|---|
| sg13_hv_nmos | s4 | a1 s1 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_nmos | s2 | VSS a1 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_pmos | s4 | VDD s1 | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_pmos | s2 | VDD s1 | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_nmos | CLK | b1 s2 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_nmos | s1 | b1 b2 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_nmos | RESET_B | VSS b2 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_pmos | CLK | VDD s2 | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_pmos | s1 | VDD s2 | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_pmos | RESET_B | VDD s2 | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_nmos | CLK | c1 s3 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_nmos | s2 | c1 c2 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_nmos | s4 | VSS c2 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_pmos | CLK | VDD s3 | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_pmos | s2 | VDD s3 | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_pmos | s4 | VDD s3 | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_nmos | D | d1 s4 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_nmos | s3 | d1 d2 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_nmos | RESET_B | VSS d2 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_pmos | D | VDD s4 | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_pmos | s3 | VDD s4 | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_pmos | RESET_B | VDD s4 | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_nmos | s2 | e1 qa | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_nmos | qb | VSS e1 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_pmos | s2 | VDD qa | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_pmos | qb | VDD qa | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_nmos | s3 | f1 qb | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_nmos | qa | f1 f2 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_nmos | RESET_B | VSS f2 | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_pmos | s3 | VDD qb | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_pmos | qa | VDD qb | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_pmos | RESET_B | VDD qb | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_nmos | qb | Q VSS | 0.84 | 0.6 | 1 | 2 |
| sg13_hv_pmos | qb | Q VDD | 1.8 | 0.5 | 1 | 2 |
| sg13_hv_nmos | qa | Q_N VSS | 0.84 | 0.6 | 1 | 2 |
| sg13_hv_pmos | qa | Q_N VDD | 1.8 | 0.5 | 1 | 2 |

## Input pins: capacitance (fF) and internal energy (fJ, rise / fall) of the pin's own edges

Energy of an edge that changes no output (clock with D = Q, D with the clock low, RESET_B released
or falling on a 0), at input transition 0.1 ns; an edge that switches the outputs adds the
Q pin's energy (Liberty header). A RESET_B release can read slightly negative.

| pin | C tt 27 C | C ss 125 C | energy tt 27 C | energy ss 125 C |
|---|---|---|---|---|
| CLK | 14.63 | 14.12 | 47.7 / 233 | 39.2 / 185 |
| D | 8.26 | 7.98 | 148 / 265 | 114 / 207 |
| RESET_B | 29.40 | 28.41 | -1.79 / 379 | -1.41 / 292 |

## Timing checks (ns, at input transition 0.1 ns on both pins)

Bisection to 1 ps; both outputs switch with at most 10 % more delay than with relaxed timing
(removal: they stay within 10 % of VDD); negative: the edge may come that much on the other side
of the clock (Liberty header).

| check | tt 27 C | ss 125 C |
|---|---|---|
| setup, D rise / fall | 0.370 / 0.173 | 0.599 / 0.260 |
| hold, D rise / fall | 0.023 / 0.060 | 0.039 / 0.115 |
| recovery, RESET_B release | 0.392 | 0.644 |
| removal, RESET_B release | -0.075 | -0.124 |
| minimum pulse width, CLK high / low | 0.743 / 0.556 | 1.208 / 0.882 |
| minimum pulse width, RESET_B low | 0.349 | 0.510 |

## Delay 50 % to 50 % (ns, rise / fall)

Input transition 0.1 ns (20-80 %); loads 20 and 200 fF.

| arc | tt 27 C, 20 fF | tt 27 C, 200 fF | ss 125 C, 20 fF | ss 125 C, 200 fF |
|---|---|---|---|---|
| CLK -> Q | 1.293 / 0.689 | 1.836 / 1.144 | 2.068 / 1.097 | 2.930 / 1.806 |
| RESET_B -> Q | - / 0.354 | - / 0.811 | - / 0.536 | - / 1.249 |
| CLK -> Q_N | 1.000 / 0.838 | 1.503 / 1.292 | 1.587 / 1.340 | 2.379 / 2.047 |
| RESET_B -> Q_N | 0.719 / - | 1.220 / - | 1.112 / - | 1.901 / - |

## Output transition 20-80 % (ns, rise / fall)

| arc | tt 27 C, 20 fF | tt 27 C, 200 fF | ss 125 C, 20 fF | ss 125 C, 200 fF |
|---|---|---|---|---|
| CLK -> Q | 0.169 / 0.121 | 0.791 / 0.662 | 0.269 / 0.188 | 1.246 / 1.042 |
| RESET_B -> Q | - / 0.119 | - / 0.664 | - / 0.186 | - / 1.045 |
| CLK -> Q_N | 0.142 / 0.121 | 0.763 / 0.664 | 0.225 / 0.188 | 1.199 / 1.045 |
| RESET_B -> Q_N | 0.139 / - | 0.763 / - | 0.219 / - | 1.198 / - |

Generated by `make datasheets` from `lib/wr33_<corner>.lib`, `lib/wr33.lef` and the hand CDL; do not edit.
