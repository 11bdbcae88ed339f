# otter-tank

otter-tank is a library of typed layout primitives for the IHP SG13G2 process
and the block built from them, a fully differential Q-enhanced active-RLC
bandpass filter at 2.45 GHz on a 3.3 V supply. The filter follows "A Q-Enhanced
Active-RLC Bandpass Filter" (Duncan, Martin and Sedra, IEEE Transactions on
Circuits and Systems II, May 1997). Each half is a series loop of a TopMetal2
spiral, a capacitive divider and the input diode of a Gilbert transresistance
cell, whose crossed followers cancel the loop loss. A control current sets Q
from about 3 to beyond 40 at the corners of the specification.

Each primitive is a frozen dataclass. Construction checks every field against
the kit's rules and raises `ValueError` naming the field and the limit, before
anything is drawn. Each primitive writes its own SPICE subcircuit, its KLayout
cell (kit devices from the SG13_dev PCells) and a LEF abstract.

## 1. Primitives

The primitives built so far are listed below.

| Primitive    | Devices                | Ports                      | Layout                                                                                               |
|--------------|------------------------|----------------------------|------------------------------------------------------------------------------------------------------|
| HbtPair      | npn13G2 x2, dummies    | C1 C2 B1 B2 E SUB          | mirrored pair, shorted dummies at both ends, shared E, own guard ring                                |
| MirrorArray  | sg13_hv_nmos, rppd     | REF G D1 ... DN S SUB      | one row of ratioed units in mirror image, shorted dummies, one gate line, rppd degeneration per unit |
| CapArray     | cap_cmim               | per capacitor TOP BOT, SUB | common-centroid rows, dummy ring, top plates on TopMetal2, bottom plates on Metal4                   |
| ResistorPair | rppd                   | A1 A2 B1 B2 SUB            | interdigitated segments (ABBA), parallel or series, shorted dummies at both ends                     |
| GuardRing    | none                   | SUB (NW)                   | closed ptap ring with Metal1 strap, NWell ring as an option                                          |
| Spiral       | inductor2, own model   | LA LB SUB                  | the kit's inductor2 octagon PCell, TopMetal1 feed lines, own guard ring                              |

The signed-off sizes are in `src/otter_tank/cells.py`. The cell hbt_pair uses
two-emitter devices, as planned for the filter's quad and input diodes, and
hbt_pair_least and hbt_pair_most are drawn at the ends of the field ranges
(1 and 10 emitters, 0 and 4 dummies, 0.31 and 20 um spacing). The cell spiral
is the filter's tank inductor, the kit's symmetric octagon (9 turns, 8 um
wide, 2.1 um apart, d 146.82 um, 324.58 um across, 20 um feed lines, about
23.7 nH), and spiral_least, spiral_most and spiral_wide lie at the ends of
its ranges. The kit has no inductor model, so
the spiral's closed-form model (doc/spiral_model.rst) is generated from the
kit's layer table into `build/models/inductor2.spice` and included in every
simulation. The cells mirror_array, cap_array and resistor_pair hold the
filter's core sinks (2 : 28 : 28 : 24 : 24 units with rppd degeneration),
four capacitors of 4 and 6 units of 2.92 um per side, sized for an earlier C2,
and its load resistors (two segments of 1 x 3.9 um each), each with its _least
and _most cells at the ends of its ranges. cap_array does not yet fit the
filter, because with its bottom plates on the tank nodes f0 falls below
2.2 GHz.

doc/primitives.rst describes every primitive with its fields, limits, ports
and a picture of its layout. `make characterise` simulates the SPICE views of
the mirror, capacitor and resistor cells and the netlists that `signoff
extract` writes for them against hand figures, runs a 20-sample Monte Carlo
of each view with the kit's mismatch models against a Pelgrom estimate, and
writes the figures to `designs/primitives`. `make pictures`
draws the pictures from the built GDS and `make commit-pictures` copies them
into doc/pictures.

## 2. Filter

The filter's schematic is `designs/qfilter/qfilter.sch`, drawn in xschem with
the kit's symbols and a symbol of the project's own for the spiral model. The
build netlists it with the kit's xschemrc into `build/schematic/qfilter.spice`
as `.subckt qfilter`. Sizes and their reasons, and the figures at schematic
level, are in doc/datasheet.rst.

Five benches under `designs/qfilter/bench/` measure it, each a plain ngspice
deck with a `.control` script run by `python3 -m otter_tank.measure.bench
NAME`, which signoff calls once per corner and mismatch sample. The driver
runs one ngspice process per control setting, each on one thread, and reads
Q, stability, the ring, the tones and the noise from the data they write
(src/otter_tank/measure).

| Bench   | Deck                                        | Figures                                                                      |
|---------|---------------------------------------------|------------------------------------------------------------------------------|
| op      | loop_ac.sp, op.sp                           | idd_ma, vce_max, quad_vcb_min, f0_ghz, q                                     |
| ac      | loop_ac.sp                                  | f0_ghz, q, bw_mhz, ictrl_ua                                                  |
| qrange  | loop_ac.sp, tails.sp                        | q_min, q_max, f0_drift_pct, steer_q40                                        |
| ring    | loop_ac.sp, twotone.sp, ring.sp             | ratio_q40, the ratio and level of each burst                                 |
| twotone | loop_ac.sp, noise.sp, twotone.sp, signal.sp | dr_db, pout_dbm, noise_uv, noise shares, vce_signal_max, quad_vcb_signal_min |

The twotone bench drives two equal tones on adjacent bins of a 50 ns record
(20 MHz apart, their middle nearest f0) after 20 time constants 2Q/w0 of the
Q=20 setting. Its level search climbs from 12 mV per tone to the lowest
crossing of IM3 = -40 dBc, ends once two runs no more than 2 dB apart
bracket it (six runs at most), and interpolates the level and the output
tones to exactly -40.0 dBc. The output noise is integrated from the density
over the 3 dB band by the bench, because ngspice's own integral reads low
across a resonance. Three more records at the landing level, with VCCB 0.3 V
below, at and above VCC, give the largest VCE of any HBT under signal. The
ring bench bursts at the Q=40 setting with 2 mV, with the landing level and
with 10 dB more, and ratio_q40 is the worst of the three.
`designs/qfilter/studies/im3_split.py` splits the IM3 into its diode and
follower parts. `designs/qfilter/studies/amplifier.py` opens the loop at the
Q=20 setting and gives the half-circuit figures of the amplifier alone (Zin,
Rm and its pole, Zout, noise at P and at the output, IM3 and the loop current
at the landing level). `make amplifier-study` runs it at tt, slow and fast on
the headers that `make signoff` wrote and keeps the figures in
`amplifier_CORNER.txt` beside it.

Q is read from the spiral current. Each setting decides stability first from
the sign of the phase slope through the peak. A sweep stops at its first
unstable setting, and a search bisects a fixed number of times on a bracket
whose ends were both found stable. A search with no bracket, or one that ends
more than 2 % from its target, fails and prints the Q it reached, except in
the ac and op benches. These print their figures at the stable setting whose
Q is nearest 20, with that Q, and the rows f0_q20_setting and
f0_q20_setting_corners hold it within 2 % of 20. Each ngspice run starts its
operating point from a .nodeset of the nearest setting already solved,
because from nothing the self-heating HBTs can leave the solver with no
solution (design review RV-7). The first setting of a bench starts from the
end of a DC ramp of VCC from 0 V (`start.sp`, design review RW-1). `make sizing-rule`
runs the qrange bench at slow, 85 C and R_L low, the crossing of the sizing
rule (doc/datasheet.rst, section 3). On the present schematic it fails, with
Q 34.6 at most there (design review DN-12).

The paper's state-space analysis of Fig. 2 is coded in
`src/otter_tank/analysis` and described with its checks in doc/analysis.rst.
`make analysis` runs its behavioural ngspice benches of Fig. 1 and Fig. 2
(ideal elements, a check of the relations and never a signed-off block),
then predicts the filter's f0, Q, noise, DR and IM3 at tt, slow and fast from
the amplifier study's figures, the spiral's model and the drawn capacitors,
and writes the design table of DR against the spiral and I_D, all into
`designs/qfilter/studies`. The tests run the same benches and hold each
prediction within 5 % of the bench's f0, 25 % of its Q and 3 dB of its
noise, DR and IM3.

## 3. Set-up

On a fresh machine of the project's kind two commands do all the set-up.

    make signoff    # builds every layout, netlist and LEF from source, then signs off
    make test       # installs pytest and runs the tests

`make signoff` writes the GDS with KLayout (`klayout -zz`, with KLAYOUT_PATH
set to the kit's klayout folder), the SPICE and LEF views and the spiral model
with Python, the filter netlist with xschem, runs the project's two layout checks and then
`signoff run signoff/qfilter.toml`. `make rings` judges that each labelled
guard ring is closed, contacted and on a net of its own. `make layout-check`
measures every spiral against its model instance in the schematic and finds
every HBT, MOS gate, resistor and MIM plate inside a closed guard ring. Every view is rebuilt
when the sources, the Makefile or the kit's files change. Both commands
install the Python packages they use and need no HOME. `.ci/run` calls
`make test`, then `make signoff`, and prints `signoff/pending`.

GDS is written with KLayout's own Python module rather than gdstk, because the
kit's PCells run only inside KLayout.

## 4. Sign-off

The project needs the command `signoff`, installed on the machine (see
`signoff help`). It is the project's sign-off. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands on `signoff/pending`, each with its reason. That list also holds every
row, cell and fault of the specification not built yet.

The specification is the locked file `signoff/qfilter.limits.toml`, an equal
copy of the project's lock. The pending list may only drop or narrow the rows
of the locked pending list and add rows whose reason starts with 'tool:'.
`signoff lock` compares both with the lock, and `signoff run` does so where the
lock is present.

The faults of the specification are `[[fault]]` entries of
`signoff/qfilter.toml`, each a patch under `tests/faults` applied to a copy of
the project. Three are planted in the filter's drawing (tuning capacitors
halved, quad collectors uncrossed, sink degeneration shorted) and two in the
primitives (a guard ring deleted, a spiral turn short). A fault that is not
caught stands on `signoff/pending` with its figures.

## 5. Repository

The repository is laid out as follows.

| Path                           | Content                                                     |
|--------------------------------|-------------------------------------------------------------|
| src/otter_tank/kit.py          | layers and rules read from the kit under $PDK_ROOT          |
| src/otter_tank/primitives/     | one module per primitive                                    |
| src/otter_tank/spiral_model.py | the spiral's closed-form model and its SPICE writer         |
| src/otter_tank/itf.py          | the kit's layer table (ITF) reader                          |
| src/otter_tank/checks/         | layout checks (guard rings, spiral geometry)                |
| src/otter_tank/measure/        | bench driver, Q, stability, search, ring, tones and noise   |
| src/otter_tank/analysis/       | the paper's analysis, its behavioural benches, prediction   |
| src/otter_tank/characterise/   | primitives against hand figures and mismatch models         |
| scripts/                       | GDS build and pictures (KLayout), view writer               |
| views/                         | committed SPICE, LEF, model and filter netlist, generated   |
| designs/qfilter/               | filter schematic, benches and studies                       |
| designs/primitives/            | figures of the primitives' characterisation                 |
| signoff/                       | configuration, locked limits, pending list                  |
| doc/                           | datasheet, primitives, review, spiral model, analysis       |
| tests/                         | pytest; own cases, fixtures from runs, planted faults       |

After a change to a primitive or its sizes, `make commit-views` renews the
committed views, which signoff compares with the build.
