# NUKLO

NUKLO is a 2.4 GHz sub-harmonic direct-conversion mixer for the body-area
radio of a wearable health patch, in SKY130 at 1.8 V, at transistor level. The
LO runs at 1.22 GHz, half the RF, and two stacked-LO switching cores commutate
the RF current at 2LO. The main core takes LOI on its top quad and LOQ on its
bottom quad, and the compensation core has them swapped. Both bottom quads
share the transconductor's drains, so the 2LO ripple of one core cancels that
of the other there, and little 2LO reaches the RF port. The technique follows
"15 GHz High-Isolation Sub-Harmonic Mixer With Delay Compensation" (Syu and
Meng, Section II.A), moved from SiGe HBTs to NMOS.

```
            LOP LON (50 ohm diff, +3 dBm available, 1.22 GHz)
                 |
         +----------------+   LOIP LOQP LOIN LOQN
         | nuklo_ppf      |--------------------------+
         | 2-section RC   |                          |
         +----------------+                          |
                                  +------------------+------------------+
                                  | top LOI / bottom LOQ   top LOQ / bottom LOI
 VDD --[nuklo_load]--+-- OUTP,OUTN --+----------------------+
        R loads      |             [nuklo_core main]   [nuklo_core comp]
        PMOS bleed --+-- SP,SN ------+----------------------+
                     |
 RFP RFN --[nuklo_gm]+  degenerated NMOS pair, NMOS tail
                                  OUTP,OUTN --[nuklo_buf]-- IFP IFN (1 pF each)
 IREF --[nuklo_bias]-- tail, bleed and sink gates; VCM, VBB, VBT levels
 TRIM4..TRIM0 --[nuklo_trim]-- IIP2 trim, part of the bleed current of SP and SN
```

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| RFP, RFN | input | RF, 2.4 GHz band, AC-coupled on chip |
| LOP, LON | input | LO at half the RF, +3 dBm available from 50 ohm differential |
| IFP, IFN | output | IF from source followers, DC near 0.5 V at tt, 1 pF load each |
| IREF | input | 50 uA bias reference, sunk by the mixer |
| TRIM4 | input | IIP2 trim sign, CMOS level: low takes current off SP's bleed, high off SN's |
| TRIM3 to TRIM0 | input | IIP2 trim magnitude, CMOS levels, binary with TRIM0 one step of 9.8 uA at tt |

## Results

The transconductor, both cores and the loads are drawn (`layout/nuklo_mixer.py`)
and every bench simulates their extracted netlist. The polyphase, the bias, the
followers and the trim DAC stay schematic with estimated wire loads. The
datasheet (`doc/datasheet.md`, section Results) holds every row of the
specification at every corner with its margin and view, written by
`doc/make_datasheet.py` from the sign-off run that it names. How the schematic
and the extracted core compare is in `doc/notes/extracted.md`.

In the sign-off run of commit b4c31ec (`.ci/run` on a clean clone, extracted
core), every row is met except IIP2, untrimmed at tt over ten seeds, which
misses after three recorded attempts (`doc/notes/iip2.md`), and the stretch
rows. The IIP2 trim lifts the worst seed, seed 4, from +33.0 to +45.2 dBm in a
run of the whole circuit with the extracted core at tt (`make trim-run SEED=4`,
`doc/notes/trim.md`), but the row is judged untrimmed. The noise figure and the model's gain agreement come from the
model (`benches/model.py`, `doc/notes/model.md`), whose noise figure is an
estimate from `.noise` at frozen LO phases. The calibration logic of the trim
(`rtl/nuklo_trim_sar.sv`) is judged by its Icarus testbenches and by the stock
OpenROAD flow on sky130hd, timed at a slow and a fast corner with a 5% derate
(`doc/notes/trim_logic.md`). What is not met or not built stands in
`signoff/pending`, which the sign-off prints.

## Using it

You need `signoff` (the project's sign-off command), ngspice, Magic, a Python
with the klayout module in `$PYTHON_EXE`, Python 3 with pip, the SKY130 PDK
under `$PDK_ROOT`, and for the trim logic Icarus Verilog, Yosys, OpenROAD,
KLayout and OpenROAD-flow-scripts under `$FLOW_HOME`. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list in `signoff/pending`.

Draw and extract the block, then run the conversion bench at the typical
corner and print the gain:

    bash .ci/setup && make conversion

Run the tests and the whole sign-off, as CI does:

    bash .ci/setup && make check

`.ci/setup` installs make where it is missing and the Python packages that the
project imports, and checks that ngspice, `signoff`, Magic, the klayout module,
the PDK and the logic's tools and flow are there. `make layout` draws the block
into `build/layout`, extracts it and merges its parallel fingers; the GDS is
never committed.
`make bench BENCH=leakage CORNER=ss_hot` runs any bench at one corner.
`make trim-rtl` runs the trim logic's testbenches and `make trim-flow` takes it
through the flow, in `build/trim_rtl` and `build/trim_flow`.
`make trim-study SEED=4` runs the two-tone deck at tt on the extracted core
at several IIP2 trim codes and prints IM2 against code, and `make trim-run
SEED=4` searches the code for one seed and runs the whole two-tone deck before
and after. `make blocker` runs the model at one corner and its long records
with blockers. `make datasheet RUN=build/signoff/nuklo` writes the datasheet's
table and plots from a sign-off run.

## Layout of the repository

| folder | contents |
|---|---|
| ip | one subcircuit a file, the top cell in `nuklo.spice`, the drawn block in `nuklo_mixer.spice` |
| rtl | the trim search in SystemVerilog |
| tb | the trim search's testbench and reset test |
| flow | the trim search's OpenROAD flow configuration, constraints, run script and corner timing |
| layout | the drawing script, the finger merge and the block's extraction settings |
| benches | ngspice testbenches and the scripts that read their records |
| nuklo | measurement code (spectra, floors, intercepts), the trim plant and the readers of the logic's logs and flow reports |
| tests | tests of the measurement code, the finger merge, the trim plant and the report readers, with hand-made cases in `tests/cases`, flow reports copied from a run in `tests/fixtures` and the planted faults in `tests/faults` |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | datasheet with its generator and plots, design review table and design notes |
