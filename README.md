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

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | single supply |
| INP, INN | input | VCM +- 0.2 V each | input, common mode within VCM +- 50 mV, 50 ohm source |
| OUTP, OUTN | output | VCM +- 0.2 V each | held output, 1 pF next stage per side |
| CLK | input | CMOS, 10 MHz | high for track, hold from the falling edge |
| IBIAS | input | 10 uA into the pin | bias current |
| VCM | input | VDD/2 | common-mode reference |

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine. The first runs the main job, the sign-off of
every row at every corner; the second runs the tests of the sizing and measurement code.

```
make signoff
make test
```

`make signoff` needs `signoff`, the project's sign-off command, and ngspice on the PATH, with the
IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which
CI prints. While designing, `make sim BENCH=sfdr CORNER=tt` runs one bench at one corner.

Other targets: `make designpoint` prints the sizing tool's design point, `make reltol` reruns the
dynamic benches with reltol ten times tighter (outside CI, result in doc/accuracy.rst), and
`make plots` redraws the datasheet's plots from the last sign-off run.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block |
| benches/ | ngspice testbenches, whole SHA and block level |
| gelhold/ | sizing tool and measurement code (Python) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with our own inputs in tests/cases/ |
| doc/ | datasheet, design review, design notes |

Python packages: numpy, scipy, matplotlib and pytest, installed by the Makefile into build/venv.
