# wr33_dfrbp_1

**Worst-state leakage at 125 C (extracted):** tt 3.30 V: **2415 pW** · ss 2.97 V: **901 pW** · ff 3.63 V: not built here (`make char CORNER=ff_3p63v_125c`, then `make datasheets FF125=lib/wr33_ff_3p63v_125c.lib`: docs/library.md)

Q = IQ, Q_N = IQN: IQ takes D at the rising edge of CLK; RESET_B low clears it at once (asynchronous) · 19.68 x 5.88 um = 115.72 um2 (41 sites of 0.48 um) · sizing: rule, 8 stages x1, output inverters x1

![wr33_dfrbp_1 layout, kit layer colours](img/wr33_dfrbp_1.png)
![delay against load, slowest arc](img/wr33_dfrbp_1_delay.svg)

## Leakage per input state and stored value IQ (pW)

| CLK | D | RESET_B | IQ | Q | Q_N | tt 27 C | tt 125 C | ss 125 C |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 1 | 7 | 1267 | 468 |
| 0 | 0 | 1 | 0 | 0 | 1 | 7.09 | 1312 | 480 |
| 0 | 0 | 1 | 1 | 1 | 0 | 8.45 | 1547 | 568 |
| 0 | 1 | 0 | 0 | 0 | 1 | 7.05 | 1285 | 473 |
| 0 | 1 | 1 | 0 | 0 | 1 | 8.45 | 1547 | 568 |
| 0 | 1 | 1 | 1 | 1 | 0 | 9.8 | 1783 | 657 |
| 1 | 0 | 0 | 0 | 0 | 1 | 11 | 1935 | 721 |
| 1 | 0 | 1 | 0 | 0 | 1 | 11 | 1961 | 729 |
| 1 | 0 | 1 | 1 | 1 | 0 | 9.8 | 1778 | 656 |
| 1 | 1 | 0 | 0 | 0 | 1 | 11 | 1939 | 723 |
| 1 | 1 | 1 | 0 | 0 | 1 | 11.1 | 1979 | 734 |
| 1 | 1 | 1 | 1 | 1 | 0 | **13.7** | **2415** | **901** |

Worst state per corner in bold (VDD x the current into VSS at the DC operating point; see the Liberty header).

## Transistors (`cells/wr33_dfrbp_1/wr33_dfrbp_1.cdl`)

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
| sg13_hv_nmos | qb | Q VSS | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_pmos | qb | Q VDD | 1.8 | 0.5 | 1 | 1 |
| sg13_hv_nmos | qa | Q_N VSS | 0.84 | 0.6 | 1 | 1 |
| sg13_hv_pmos | qa | Q_N VDD | 1.8 | 0.5 | 1 | 1 |

## Input pins: capacitance (fF) and internal energy (fJ, rise / fall) of the pin's own edges

Energy of an edge that changes no output (clock with D = Q, D with the clock low, RESET_B released
or falling on a 0), at input transition 0.1 ns; an edge that switches the outputs adds the
Q pin's energy (Liberty header). A RESET_B release can read slightly negative.

| pin | C tt 27 C | C ss 125 C | energy tt 27 C | energy ss 125 C |
|---|---|---|---|---|
| CLK | 14.61 | 14.10 | 48.3 / 223 | 40.3 / 177 |
| D | 8.25 | 7.95 | 147 / 273 | 118 / 213 |
| RESET_B | 29.43 | 28.52 | -3.23 / 389 | -1.86 / 301 |

## Timing checks (ns, at input transition 0.1 ns on both pins)

Bisection to 1 ps; both outputs switch with at most 10 % more delay than with relaxed timing
(removal: they stay within 10 % of VDD); negative: the edge may come that much on the other side
of the clock (Liberty header).

| check | tt 27 C | ss 125 C |
|---|---|---|
| setup, D rise / fall | 0.388 / 0.186 | 0.630 / 0.281 |
| hold, D rise / fall | 0.014 / 0.042 | 0.028 / 0.086 |
| recovery, RESET_B release | 0.413 | 0.673 |
| removal, RESET_B release | -0.083 | -0.139 |
| minimum pulse width, CLK high / low | 0.638 / 0.571 | 1.037 / 0.908 |
| minimum pulse width, RESET_B low | 0.272 | 0.388 |

## Delay 50 % to 50 % (ns, rise / fall)

Input transition 0.1 ns (20-80 %); loads 10 and 100 fF.

| arc | tt 27 C, 10 fF | tt 27 C, 100 fF | ss 125 C, 10 fF | ss 125 C, 100 fF |
|---|---|---|---|---|
| CLK -> Q | 1.101 / 0.620 | 1.618 / 1.067 | 1.764 / 0.987 | 2.581 / 1.683 |
| RESET_B -> Q | - / 0.303 | - / 0.753 | - / 0.457 | - / 1.158 |
| CLK -> Q_N | 0.860 / 0.760 | 1.345 / 1.206 | 1.367 / 1.214 | 2.129 / 1.908 |
| RESET_B -> Q_N | 0.624 / - | 1.107 / - | 0.964 / - | 1.723 / - |

## Output transition 20-80 % (ns, rise / fall)

| arc | tt 27 C, 10 fF | tt 27 C, 100 fF | ss 125 C, 10 fF | ss 125 C, 100 fF |
|---|---|---|---|---|
| CLK -> Q | 0.151 / 0.110 | 0.765 / 0.661 | 0.241 / 0.173 | 1.211 / 1.042 |
| RESET_B -> Q | - / 0.109 | - / 0.664 | - / 0.171 | - / 1.047 |
| CLK -> Q_N | 0.134 / 0.115 | 0.759 / 0.667 | 0.213 / 0.180 | 1.197 / 1.052 |
| RESET_B -> Q_N | 0.132 / - | 0.758 / - | 0.209 / - | 1.196 / - |

Generated by `make datasheets` from `lib/wr33_<corner>.lib`, `lib/wr33.lef` and the hand CDL; do not edit.
