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
 TRIM4..TRIM0 --[nuklo_trim]-- IIP2 trim current into SP or SN
```

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| RFP, RFN | input | RF, 2.4 GHz band, AC-coupled on chip |
| LOP, LON | input | LO at half the RF, +3 dBm available from 50 ohm differential |
| IFP, IFN | output | IF from source followers, DC near 0.5 V at tt, 1 pF load each |
| IREF | input | 50 uA bias reference, sunk by the mixer |
| TRIM4 | input | IIP2 trim sign, CMOS level: high steers the trim current into SP, low into SN |
| TRIM3 to TRIM0 | input | IIP2 trim magnitude, CMOS levels, binary with TRIM0 one step of 2.5 uA |

## Results

The transconductor, both cores and the loads are drawn (`layout/nuklo_mixer.py`)
and every bench simulates their extracted netlist. The polyphase, the bias and
the followers stay schematic with estimated wire loads. Each figure below names
its view: "schematic" runs used `signoff sim signoff/nuklo.toml BENCH
--schematic`, "extracted" runs the same command without it. Isolation and IIP2
are the worst of ten seeds. The model does not exist yet.

| figure | limit | corner | schematic | extracted | testbench |
|---|---|---|---|---|---|
| conversion gain (dB) | at least 6 | tt | 10.98 | 8.72 | conversion |
| | | ss_cold | 11.86 | 9.86 | conversion |
| | | ss_hot | 10.18 | 7.50 | conversion |
| | | ff_hot | 9.37 | 6.67 | conversion |
| supply current (mA) | at most 7 | tt | 4.18 | 4.17 | conversion |
| 2LO isolation (dB) | at least 50 | tt | 78.7 | 86.2 | leakage |
| | | ss_cold | 85.8 | 82.9 | leakage |
| | | ss_hot | 80.7 | 80.6 | leakage |
| | | ff_hot | 84.0 | 82.5 | leakage |
| IIP3 (dBm per tone) | at least -10 | tt | -8.82 | -8.62 | twotone |
| | | ss_cold | -8.18 | -8.13 | twotone |
| | | ss_hot | -7.39 | -7.11 | twotone |
| | | ff_hot | -9.74 | -9.07 | twotone |
| IIP2 (dBm per tone) | at least +35 | tt | +30.2, missed | +33.0, missed | twotone |
| IF DC offset (mV) | stretch, at most 3 | tt | 10.2, missed | 14.2, missed | leakage |
| DSB noise figure (dB) | at most 18, from the model | | not built | | |
| drawn block gain (dB) | at least 7.5 (own row) | tt, ss_cold, ff_hot | | 9.86, 10.93, 8.16 | mixer_block |

The calibration logic of the IIP2 trim, a successive-approximation search in
`rtl/nuklo_trim_sar.sv`, has its own figures. They come from `signoff sim
signoff/nuklo.toml trim_rtl` (Icarus, around the Python plant of the trim) and
`signoff sim signoff/nuklo.toml trim_flow` (the stock OpenROAD flow on
sky130hd, timed at each corner with a 5% derate). The trim DAC itself is not
built yet. The search, its benches and its flow are described in the notes
"IIP2 trim search (nuklo_trim_sar)".

| figure | limit | result | testbench |
|---|---|---|---|
| search failures over 125 cases | at most 0 | 0 | trim_rtl |
| unknown output bits after reset | at most 0 | 0 | trim_rtl |
| routing, antenna and electrical violations | at most 0 | 0 | trim_flow |
| setup and hold slack, slow corner (ns) | at least 0 | 76.548, 1.041 | trim_flow |
| setup and hold slack, fast corner (ns) | at least 0 | 78.742, 0.175 | trim_flow |

IIP2 misses after three recorded attempts. Two schematic seeds and three
extracted seeds give no established figure, because their 4 MHz product does
not rise 2:1 within 0.5 dB at any pair of levels. The analysis, which puts the
dominant term in the threshold offsets of the bottom switches, is in
`doc/notes/iip2.md`. The IIP2 row and every part not built yet stand in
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
at several IIP2 trim codes and prints IM2 against code.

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
