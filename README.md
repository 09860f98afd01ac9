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

RESULTS_TABLE

## 3. Set-up

Two commands do all the set-up, from a clone with the tools of section 5 on the path:

```
make stage      # build, then the stage testbench at the typical corner (the main job)
make test       # build, pytest, then signoff run on every configuration in signoff/
```

`make sim BENCH=wakeup CORNER=ss_cold` runs one bench at one corner while designing. CI runs `bash .ci/run`, which installs pytest and calls `make test`.

## 4. Pins

The stage has the pins listed below. References and VCM are decoupled on chip by refcap.

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VINP, VINM | in | VCM ± 0.25 V | 1.0 V pp differential |
| VREFP, VREFM | in | 0.85 V, 0.35 V | VREFP − VREFM = Vref = 0.5 V |
| VCM | in | 0.60 V | output common-mode target |
| OUTP, OUTM | out | VCM ± 0.25 V | drives 250 fF a side through the next stage's switch |
| CLK | in | VDD swing | 40 MS/s, 50 % duty; sampling instant at the rising edge |
| EN | in | VDDD swing | raised just after a rising CLK edge; its fall clears the stage at once |
| RST_N | in | VDDD swing | asynchronous reset of the controller |
| VALID | out | VDDD swing | high while the residue being amplified is valid |
| DH, DL | out | VDD swing | decisions, D = DH + DL − 1, held through amplify |
| SAMPLE_NEXT, SAMPLE_NEXT_L | out | VDD swing | next stage's sampling phases; SAMPLE_NEXT falls first, SAMPLE_NEXT_L 0.3 ns later |
| VDD, VDDD, VSS | supply | 1.2 V | VDD analog, VDDD controller |

## 5. Tools

The project needs the following tools on the path. They are installed on the build machines and are not installed by CI.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on signoff/pending. |
| ngspice 45 with the IHP SG13G2 OSDI models | every analog bench |
| Yosys with read_slang | synthesis of rtl/pmc.sv onto sg13g2_stdcell |
| Python 3 with pytest | generators, measurement post-processing and their tests |
| IHP SG13G2 PDK under $PDK_ROOT | device models and standard cells |
