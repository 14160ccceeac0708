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
```

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| RFP, RFN | input | RF, 2.4 GHz band, AC-coupled on chip |
| LOP, LON | input | LO at half the RF, +3 dBm available from 50 ohm differential |
| IFP, IFN | output | IF from source followers, DC near 0.45 V at tt, 1 pF load each |
| IREF | input | 50 uA bias reference, sunk by the mixer |

## Results

Every figure below is from the schematic with estimated wire loads. The core is
not drawn yet, so no figure comes from an extracted layout, and the model does
not exist yet. The figures come from `signoff sim signoff/nuklo.toml BENCH
--corner CORNER`, nominal runs unless samples are given.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | testbench |
|---|---|---|---|---|---|---|
| conversion gain (dB) | at least 6 | 8.98 | 9.50 | 7.82 | 7.55 | conversion |
| supply current (mA) | at most 7 at tt | 4.00 | 3.97 | 3.98 | 4.04 | conversion |
| 2LO isolation, worst of 10 seeds (dB) | at least 50 | 71.3 | 76.0 | 80.9 | 80.3 | leakage |
| IIP3 (dBm per tone) | at least -10 | -8.32 | -7.79 | -7.13 | -9.40 | twotone |
| IIP2, worst of 10 seeds (dBm per tone) | at least +35 at tt | 32.8, missed | | | | twotone |
| IF DC offset, worst of 10 seeds (mV) | stretch, at most 3 | 10.8, missed | | | | leakage |
| DSB noise figure (dB) | at most 18, from the model | not built | | | | |

Two of the ten IIP2 seeds give no established figure, because their 4 MHz
product does not rise 2:1 within 0.5 dB at any pair of levels. The IIP2 row
and every part not built yet stand in `signoff/pending`, which the sign-off
prints.

## Using it

You need `signoff` (the project's sign-off command), ngspice, Python 3 with
pip, and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list in `signoff/pending`.

Run the conversion bench at the typical corner and print the gain:

    bash .ci/setup && make conversion

Run the tests and the whole sign-off, as CI does:

    bash .ci/setup && make check

`.ci/setup` installs make where it is missing and the Python packages that the
project imports, and checks that ngspice, `signoff` and the PDK are there.
`make bench BENCH=leakage CORNER=ss_hot` runs any bench at one corner.

## Layout of the repository

| folder | contents |
|---|---|
| ip | one subcircuit a file, the top cell in `nuklo.spice` |
| benches | ngspice testbenches and the scripts that read their records |
| nuklo | measurement code (spectra, floors, intercepts) |
| tests | tests of the measurement code, with hand-made cases in `tests/cases` |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review table and design notes |
