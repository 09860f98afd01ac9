# KEDRING

KEDRING is the first residue stage of a pipelined ADC on IHP SG13G2. It samples a 1.0 V peak-to-peak differential input at 40 MS/s, resolves it into three levels with two comparators, and amplifies the residue 2·Vin − D·Vref by two in a flip-around MDAC whose amplifier is a self-biased ringamp. The ringamp has two halves of three stages; the second stage is split by a transmission-gate resistor that sets the dead zone, so that the class-AB output pair ends weakly on or off. The stage runs from one 1.2 V supply (1.08 V to 1.32 V, −40 C to 85 C), has no trim, and powers down and wakes up under a small controller written in SystemVerilog. It is meant to sit beside the digital back end of a data-converter chip.

## 1. Block diagram

```
               ┌──► subadc ──DH, DL──► subdac ◄── VREFP, VREFM
 VINP, VINM ───┤                         │ CSAP..CSBM
               └──► mdac ◄───────────────┘
                     │ SUMP, SUMM     ▲ OUTP, OUTM (flip-around)
                     ▼                │
                    core (ringamp, dzbias, cmfb) ──► OUTP, OUTM ──► next stage
 CLK ──► phases ──► PSE, PS, PA, LATCH, SAMPLE_NEXT, SAMPLE_NEXT_L
 EN, RST_N ──► pmc ──► BIAS_EN, PRE, RING_EN, CMP_EN, PH_EN, VALID
```

## 2. Results

Every figure below comes from the schematic: no layout is drawn yet, and the real-number model is not built yet. They are from `make test` (which runs `signoff run signoff/kedring.toml`) in `.ci/run` on a clean clone on 2026-12-21 (commit 7e9d668), at the five corners of the specification (tt; ss at 1.08 V and -40 C or 85 C; ff at 1.32 V and -40 C or 85 C), with every analog block as transistors and the controller as kit gates. The stage testbench converts the nine inputs +0.075, −0.475, +0.30, −0.175, +0.475, 0, −0.30, +0.175 and −0.075 V in that order, then the ends of the range, +0.5, −0.5 and +0.5 V, which reverse the residue from end to end in both directions. References and VCM are driven through 10 Ω and 1 nH, each input through 50 Ω and CLK through 50 Ω with 100 ps edges, and the outputs drive a copy of the next stage's sampling network (250 fF a side, bottom-plate sampled) whose capacitors keep their previous sample from one conversion to the next. The residue-error rows take the nine inputs and remove their mean as the common offset. The range ends count as conversions for the failure and ripple rows, and their error against the same offset has a row of its own. That run ended SIGNOFF OPEN: every row that it could measure was met, the two stretch rows included, and the rest are on signoff/pending.

| Row | Limit | At tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Failed conversions, typical corner (function_typical) | 0 | 0 | 0 | tt | met at tt |
| Failed conversions, every corner (function) | 0 | 0 | 0 | all five | met at tt and every corner |
| Residue error, 40 MS/s, common offset removed | ≤ 4 mV | 0.56 mV | 1.34 mV | ss_hot | met at tt and every corner |
| Residue error, ten mismatch samples | ≤ 4 mV | 1.13 mV | 1.13 mV | tt, sample 4 | met at tt |
| Residue error at the range ends, the nine inputs' offset removed | ≤ 4 mV, else a failed conversion | 0.60 mV | 1.75 mV | ss_cold | met at tt and every corner |
| Residue error with 40 mV pp ripple on VDD, four ripple phases | ≤ 5 mV | 0.60 mV | 1.72 mV | ss_hot | met at tt and every corner |
| Differential output ripple, last 2 ns of amplify, all twelve conversions | ≤ 1 mV | 0.17 mV | 0.39 mV | ss_hot | met at tt and every corner |
| Residue error, stretch | ≤ 1.5 mV | 0.56 mV | 1.34 mV | ss_hot | met at tt and every corner (stretch row) |
| Residue error at 60 MS/s, stretch | ≤ 4 mV | 0.94 mV | 1.96 mV | ss_hot | met at tt and every corner (stretch row) |
| Wake-up, EN to first good residue | ≤ 3 periods | 2.49 | 2.50 | ss_hot | met at tt and every corner |
| Start-up, inner nodes at either rail | ≤ 3 periods | 2.49 | 2.50 | ss_hot | met at tt and every corner |
| Power-down current, VDD and VDDD | ≤ 3 µA | | 1.17 µA | ff_hot | met (set at ff_hot only) |
| Active VDD power at 40 MS/s | ≤ 900 µW | 562 µW | 562 µW | tt | met at tt (set at tt only) |
| Stability, differential pp, last 10 ns of 40 ns amplify | ≤ 1 mV | 0.002 mV | 0.049 mV | ss_hot | met at tt and every corner |
| Stability, common-mode pp, same window | ≤ 2 mV | 0.007 mV | 0.098 mV | ss_cold | met at tt and every corner |
| Routed controller power | ≤ 900 µW | | | | pending: not through the OpenROAD flow yet |
| Model against transistors | ≤ 1 mV | | | | pending: model not built yet |
| SNDR, ideal 8-bit back end, 19 MHz, -1 dBFS (model) | ≥ 47 dB | | | | pending: model not built yet |
| Controller bench, reset test, routing, setup and hold slack | 0 failures, 0 unknowns, 0 violations, ≥ 0 ns | | | | pending: not built yet |

Three design runs outside CI cover what the testbench cannot place exactly (schematic). Inputs at a comparator threshold and up to 0.11 mV either side of it after a 0.55 V step, which start amplify up to 0.88 ns late, leave at most 0.38 mV of output ripple at ss_cold and 0.30 mV at ss_hot (`make decision-step`, doc/runs/decision.rst, section 8). Inputs within 1 mV of a threshold, the first conversion after power-up included, leave at most 0.30 mV at those corners (`make decision-near`, same section). Over ten mismatch samples at ss_cold (`make core_mismatch_ss_cold`) the output ripple is 0.17 mV to 1.26 mV, and the one sample over 1 mV is a full-scale reversal (doc/runs/core.rst, section 7).

The planted fault `subadc_taps_swapped` (the reference units of the high comparator sample their references on the wrong sides, so DH switches at −125 mV instead of +125 mV; a patch applied to a copy) fails function_typical in the same run, as it must.

Run time: one stage run at 40 MS/s, twelve conversions, takes 75.9 CPU s at tt and 75.5 CPU s at ss_cold (`make cpu-time`, ngspice user time of the stage deck rerun by itself, 2026-12-21, nothing else running; 27079 Newton iterations and 6059 accepted time points at tt), within the budget of 2 CPU minutes. The figure depends on the machine: the deck of commit 5db6a27, nine conversions, took 65.8 CPU s beside it and 164 CPU s in an earlier measurement with the same counts (note Stage run over its CPU budget). The whole of `.ci/run` took 640 s on 8 cores on that clean clone, with nothing else running.

## 3. Set-up

Two commands do all the set-up, from a clone with the tools of section 5 on the path:

```
make stage      # build, then the stage testbench at the typical corner (the main job)
make test       # build, pytest, then signoff run on every configuration in signoff/
```

`make sim BENCH=wakeup CORNER=ss_cold` runs one bench at one corner while designing. CI runs `bash .ci/run`, which installs pytest and calls `make test`.

## 4. Pins

The stage has the pins listed below. References and VCM are decoupled on chip by refcap, and every figure holds with each of them driven through 10 Ω and 1 nH. A weaker source is not covered.

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VINP, VINM | in | VCM ± 0.25 V | 1.0 V pp differential; input common mode within VCM ± 15 mV (stage testbench at every corner, schematic; doc/runs/core.rst, section 7) |
| VREFP, VREFM | in | 0.85 V, 0.35 V | VREFP − VREFM = Vref = 0.5 V |
| VCM | in | 0.60 V | output common-mode target; the output common mode moves by about 1.9 mV per mV of input common mode |
| OUTP, OUTM | out | VCM ± 0.25 V | drives 250 fF a side through the next stage's switch |
| CLK | in | VDD swing | 40 MS/s, 50 % duty; sampling instant at the rising edge; shifted to VDDD inside the stage for the controller |
| EN | in | VDDD swing | raised just after a rising CLK edge; its fall clears the stage at once |
| RST_N | in | VDDD swing | asynchronous reset of the controller |
| VALID | out | VDDD swing | high while the residue being amplified is valid |
| DH, DL | out | VDD swing | decisions, D = DH + DL − 1, held through amplify |
| SAMPLE_NEXT, SAMPLE_NEXT_L | out | VDD swing | next stage's sampling phases, both rising once PS has fallen, between 0.6 and 1.2 ns after the rising CLK edge with 75 fF on each (`make sim BENCH=phases` at the five corners, schematic); a lighter load, such as the next-stage copy of the stage testbench, makes the rise earlier, so the next stage must have released its capacitors before the rise under its own load; SAMPLE_NEXT falls first, with CLK, and SAMPLE_NEXT_L between 0.26 and 0.54 ns later (stage testbench of the sign-off run of section 2, five corners) |
| VDD, VDDD, VSS | supply | 1.2 V | VDD analog, VDDD controller; each from 1.08 V to 1.32 V, independent of the other |

## 5. Tools

The project needs the following tools on the path. They are installed on the build machines and are not installed by CI.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on signoff/pending. |
| ngspice 45 with the IHP SG13G2 OSDI models | every analog bench |
| Yosys with read_slang | synthesis of rtl/pmc.sv onto sg13g2_stdcell |
| Python 3 with pytest | generators, measurement post-processing and their tests |
| IHP SG13G2 PDK under $PDK_ROOT | device models and standard cells |
