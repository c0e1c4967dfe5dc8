# gelhold

gelhold is the front-end sample-and-hold of a 10-bit, 10 MS/s pipelined IF converter on IHP
SG13G2. It is a fully differential flip-around SHA that holds a 0.8 Vppd tone near Nyquist for
the next stage (1 pF per side) from a single 1.2 V supply, over 1.08 to 1.32 V and -40 to 85 C.

The OTA's bias current is not set by reserving a fixed share of the hold window for slewing.
The sizing tool (`python3 -m gelhold.sizing`) splits the window at the joint optimum of slewing
and linear settling, where both phases ask for the same input-pair current, after "A Low-Power
Design Methodology for High-Resolution Pipelined Analog-to-Digital Converters" (Lotfi et al.),
section 2.1. The rest is plain: bootstrapped NMOS switches, a common-centroid cap_cmim array with
bottom-plate sampling, a single-stage folded-cascode OTA with gain boosters, switched-capacitor
CMFB, a bias mirror from a bench current and a non-overlapping two-phase generator.

```
 INP ──[boot in+]── A+ ──┤Cs+├── X+ ──┐                ┌── OUTP ──┤CH├── VSS
  PH1                │              ├──[  folded   ]─┤
 OUTP ──[boot flip+]─┘       X- ────┘  [  cascode  ]─┴── OUTN        (minus half mirrored)
  PH2                  X+, X- ──[reset to VX]── PH1E    CMFB ──[SC CMFB]── VCM, VBCM
 CLK ──[phase generator]── PH1E PH1 PH2                 OUTP ──[equaliser, PH1]── OUTN
 IBIAS ──[bias]── VBP VBPC VBNC VBN VBCM VX
```

## Results

Figures from the CI run of `bash .ci/run` on a clean clone, 2026-12-20 at 22:27 UTC, copied from its spec/table.md. Every figure is from the schematic (transistors with junction areas and estimated wire loads); none is from the model or an extracted layout yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SFDR, 0.8 Vppd at 4.53125 MHz, 10 MS/s, 64-point coherent record, 1 pF per side | at least 66 | 86.139 | dB | ss_hot | 86.139 | 106.21 | met on the schematic |
| SFDR under mismatch, fixed seeds, typical corner | at least 66 | 101.8 | dB | tt sample 2 | 101.8 | 104.04 | met on the schematic |
| SFDR stretch goal | at least 72 | 86.139 | dB | ss_hot | 86.139 | 106.21 | met on the schematic (stretch) |
| input-referred noise, differential rms, sampled kT/C plus hold-phase .noise estimate, 85 C | at most 180 | 153.15 | uV | ff_hot temp=85 | 140.14 | 153.15 | met on the schematic |
| input-referred noise stretch goal, 85 C | at most 140 | 153.15 | uV | ff_hot temp=85 | 140.14 | 153.15 | missed on the schematic (stretch) |
| held differential output at the end of hold against a hold four times longer, -0.4 to +0.4 V differential step | at most 390 | 68.677 | uV | ss_hot | 2.9042 | 68.677 | met on the schematic |
| phase margin of the differential loop in hold configuration | at least 60 | 82.006 | deg | ff_hot | 82.006 | 82.643 | met on the schematic |
| phase margin of the common-mode loop in hold configuration | at least 45 | 86.887 | deg | ss_cold | 86.887 | 90.09 | met on the schematic |
| clock cycles from the supply ramp until the held output is right, from all nodes at zero | at most 32 | 22 | cycles | ss_hot | 20 | 22 | met on the schematic |
| largest voltage across any terminal pair of any sg13_lv device, transients included, 1.32 V supply | at most 1.45 | 1.445 | V | ss_cold vdd=1.32 | 1.3992 | 1.445 | met on the schematic |
| supply power at 10 MS/s, bench clock and bias source excluded | at most 1.2 | 0.54799 | mW | tt | 0.54799 | 0.54799 | met on the schematic |
| largest held-output error against the sampled input, full-scale slow sine, typical corner | at most 8000 | 1381.8 | uV | tt | 1381.8 | 1381.8 | met on the schematic |
| largest held-output error against the sampled input, full-scale slow sine | at most 8000 | 2737.2 | uV | ss_hot | 1030.9 | 2737.2 | met on the schematic |
| distance between the model's SFDR and the transistors' on the same 64-point record | at most 3 |  | dB |  |  |  | not measured |
| SNR of a 4096-point model run, reported | no limit |  | dB |  |  |  | not measured (stretch) |
| untrimmed differential output offset under mismatch, reported as sigma | no limit | 0.83179 | mV | tt, sigma of 30 samples | 0.83179 | 0.83179 | measured on the schematic (stretch) |
| area of the drawn sampling network, reported | no limit |  | um2 |  |  |  | not measured (stretch) |

The rows of the model (agreement and SNR) and the area wait for parts that are not built yet, and are listed in `signoff/pending`. The block-level and review rows of our own configuration are in doc/datasheet.rst.

## Use

Two commands do all the set-up on a fresh machine. The first runs the main job, the sign-off of
every row at every corner; the second runs the tests of the sizing and measurement code.

```
make signoff
make test
```

`make signoff` needs `signoff`, the project's sign-off command, with ngspice, Magic, netgen and
KLayout on the PATH and the IHP SG13G2 kit under `$PDK_ROOT`. It builds the layout and runs every
configuration in signoff/: gelhold.toml (every row, with the drawn sampling network extracted),
gelhold_schematic.toml (the noise row with every block a schematic) and sampler.toml (DRC, LVS,
area and the switch row of the drawn network alone). Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which
CI prints. While designing, `make sim BENCH=sfdr CORNER=tt` runs one bench at one corner.

Other targets: `make designpoint` prints the sizing tool's design point, `make reltol` reruns the
dynamic benches at tt with tighter numerics (outside CI, result in doc/accuracy.rst),
`make crossings` runs each block's shortest bench at the crossing corners (outside CI, result in
doc/crossings.rst), and `make plots` redraws the datasheet's plots from the last sign-off run.

The sampling network (gelhold_sampler) is drawn by a Magic script from the kit's device
generators. `make layout` writes build/layout/gelhold_sampler.gds in about a second,
`make ringcheck` checks on that GDS that NWell closes around every nBuLay region, and
`make layout-plot` redraws doc/plots/layout.png. No GDS is committed.

## CI

`.ci/run` installs the Python packages into build/venv, runs `make test`, builds the layout and
runs the ring check, runs `signoff run` on each
configuration in signoff/ and prints `signoff/pending`. The CI run of `bash .ci/run` on a clean clone, 2026-12-20 at 22:27 UTC, took 22 min 12 s on
8 cores (1332 s by its own count). One sfdr run at tt (`signoff sim signoff/gelhold.toml sfdr --corner tt
--samples 0`, 2026-12-20 at 21:50 UTC) took 4 min 11 s.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | single supply |
| INP, INN | input | VCM +- 0.2 V each | input, common mode within VCM +- 50 mV, 50 ohm source |
| OUTP, OUTN | output | VCM +- 0.2 V each | held output, 1 pF next stage per side |
| CLK | input | CMOS, 10 MHz | high for track, hold from the falling edge |
| IBIAS | input | 10 uA into the pin | bias current |
| VCM | input | VDD/2 | common-mode reference |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block |
| layout/ | Magic script of the drawn sampling network, and the script of its plot |
| benches/ | ngspice testbenches, whole SHA and block level |
| gelhold/ | sizing tool, measurement code, ring check, crossings and table generators (Python) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| tests/ | pytest tests, with our own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, accuracy and crossings records |

Python packages: numpy, scipy, matplotlib, pillow, klayout and pytest, installed by the Makefile into build/venv.
