# kimtrimbias

A Python library of layout primitives for IHP SG13G2, and `tia`, a trimmed differential Darlington transimpedance amplifier built from it. The primitives draw with `klayout.db` on the kit's SG13_dev PCells and write, for every cell, its GDS, a SPICE subcircuit of what they drew and the DC current of each strap.

## Set-up

On a fresh machine, from the project root:

```
make          # install, build every layout and netlist, run signoff run signoff/tia.toml
make test     # build the cells and run the tests
```

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: kit DRC, LVS, extraction, the specification rows and the faults |
| KLayout with `KLAYOUT_PATH` on the kit's klayout folder | the PCells and the primitives (`klayout -zz -r`) |
| Magic, Netgen | extraction and LVS, called by `signoff` |
| ngspice | benches |
| Python 3 with numpy, scipy, sympy, spicelib, pytest and klayout | the package, its checks and tests |

The kit is `ihp-sg13g2` under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/tia.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which CI prints at the end of every run together with the listed test misses in `tests/misses.txt`.

## Cells

| cell | contents |
|---|---|
| `npn_pair` | two npn13G2 of Nx=4 as Nx=2 units in an ABBA row, one dummy at each end, ptap guard ring on VSS |
| `res_array_rppd` | two 550 Ohm rppd resistors of two 2 um wide segments each, ABBA, one dummy at each end, guard ring |
| `res_array_rsil` | two rsil resistors of two 1 um wide segments each, 100 Ohm in the schematic; in extraction the contacts and vias of the four heads up to the Metal3 ports add to that; ABBA, one dummy at each end, guard ring |
| `guard_ring` | closed ptap ring on VSS around an empty 20 x 20 um region |
| `cmim_array` | four cap_cmim units of 12.91 um between VCC and VSS, 1.008 pF, ptap guard ring |
| `hv_mirror_nmos` | the sink mirror: sg13_hv_nmos, reference 1 and one leg YA of 6 units of w=4 l=0.45 ng=2 (`core.SINK`) at 100 uA, in one row of 7, one dummy at each row end, ptap guard ring |
| `hv_mirror_pmos` | the injection mirror: sg13_hv_pmos, reference 1 and one leg YA of 14 units of w=2 l=0.4 ng=1 (`core.INJECT`) at 100 uA, in three rows of 5, one dummy at each row end, in NWell with an ntap guard ring on VCC |
| `tia_core` | the core and its two replica halves, drawn from `schematics/tia_core.spice` by the generator |

The mirror ratio is a figure that signoff does not judge. `python -m kimtrimbias.hand.mirror build/extracted/CELL.spice`
runs a DC operating point of the extracted mirror at tt with the reference fed its stated current and prints each leg
over the reference, and `tests/test_mirror_ratio.py` holds both mirrors within 2 % of the stated ratio.

`make cells` writes `build/cells/CELL.gds`, `CELL.spice` (the LVS reference of a primitive) and `CELL.straps.json`. `make checks` runs the two own checks on them:

- `python -m kimtrimbias.checks.current_density CELL.gds CELL.straps.json ...` measures each strap's drawn width or cut count in the GDS and compares the stated current with the SG13G2 Process Specification, Section 2.15 and Section 3.1.
- `python -m kimtrimbias.checks.rules CELL.gds ...` fails on a guard ring that is open, missing or not on its tie net (VSS for a ptap ring, the labelled bulk net for an ntap ring around HV PMOS), and on a row of matched HBTs, resistors or HV MOS units without a shorted dummy at each end. It also compares every npn13G2 with a fresh kit PCell of the same parameters, read from the PCell variant or, where the device was flattened, from its emitter count. Within the PCell's outline every layer must hold all of the kit's shapes and, but for metals and vias, no others, so a cut in or a missing p+ ring around an HBT fails. klayout draws the kit PCells (`klayout` on PATH, or `KLAYOUT`, and `PDK_ROOT`), about two seconds for each cell that needs a PCell not yet drawn in the run; without them a cell that holds an npn13G2 fails. LVS drops shorted dummies and sees an HBT only by its emitter, base and collector, and RC extraction cannot see a ring, so this check is their only guard.

  The same check fails on two Metal1 to Metal5 lines closer than the kit's wide-line space (M1.e to M5.e and M1.f to M5.f) where one of them is wider than the rule's width and the two run side by side over more than its run (`kimtrimbias.checks.wide_space`). It stands in for these rules because the kit deck that signoff runs passed `tia_core` with twelve Metal2 spaces of 0.235 um beside the emitter plates (signoff drc on commit e32fb56). The deck checks the metal against its own wide part with a shielded two-layer separation, and KLayout finds none of the twelve that way and all of them unshielded. The fault `base_space_cut` puts the Q2 base Metal2 back over the whole bar, and the check must fail it.

## Wire resistance of the HBT nets

Magic gives every net that touches an npn13G2 terminal one node and no wire resistance, so in its
netlist Q2's emitters sit directly on VSS. `kimtrimbias.extract.wire_resistance` stands in for that part
of the extraction. It reads a cell's GDS and the netlist that `signoff extract` writes, finds every net
that touches an HBT terminal, and extracts that net's metal and via network with `klayout.pex` (square
counting). Sheet and via resistance are the typical values of the kit's
`libs.tech/parasitics/itf/sg13g2_typ.itf` (RPSQ of each conductor, RPV times AREA of each via). The
netlist is then written again with each HBT terminal on its own node and every other device of those
nets on the node of its own contacts.

```
make annotated     # signoff extract, then the stand-in, for each cell that holds an npn13G2
python -m kimtrimbias.extract.wire_resistance build/cells/CELL.gds build/extracted/CELL.spice --out build/annotated/CELL.spice
python -m kimtrimbias.extract.wire_paths build/annotated/tia_core.spice   # gain-setting paths of each half
```

`signoff/tia.toml` names `build/annotated/CELL.spice` as the `extracted` netlist of `npn_pair` and
`tia_core`, so that signoff compares it with the schematic and simulates it. `make` passes
`-D CELL_extracted=` to `signoff extract` to get Magic's own netlist. The pending rows
`tia:pex:tia_core` and `tia:pex:npn_pair` stay while signoff's extraction leaves these wires out.
`make annotated` takes about 6 s for both cells once they are extracted.

Every other node of those nets stays where Magic's extraction puts it. The stand-in reads the places of
Magic's nodes from the `.ext` (`node` lines: name, place and tile type) and the `.res.ext` (`rnode` lines:
the places of the pieces that the netlist names `NET__label0xn18` and the like) of the run that wrote the
netlist: `CELL.ext` and `CELL.res.ext` beside the netlist, the files given with `--magic`, or else the
`rc/flat.ext` and `rc/flat.res.ext` that `signoff extract` leaves in `build/signoff/*.extract.CELL/cells/CELL`,
whose copy of the netlist in `netlists/` must equal it. `make` copies them beside the netlist as
`build/extracted/CELL.ext` and `CELL.res.ext` when it extracts, because a later `signoff extract` of the cell
elsewhere (`tests/test_core_wires.py` runs one) replaces signoff's own.

- A port is tied where its labels are. The core labels VSS over each half's Q2 strap and VCC and VCCR at the
  outer end of each half's supply strap, where the block's supply grid will meet them, and every label of a port is one node of the port, so the stand-in joins
  the two ends as the level above will. A port labelled at one place (each signal and bias port) is tied there.
- The root of a net is the node on which Magic hangs its HBT terminals: its label, or the emitter label that
  signoff adds for an unlabelled emitter net. A net that Magic leaves whole (no resistor: Q1's and Q4's
  collectors and the gain nodes) has one node, at a corner of its first tile on a collector's diffusion, a
  base or a resistor's head, and goes to the nearest terminal of the net within 5 um. Magic's capacitors to
  the substrate stay on the root of VSS, its label, and so do the HBT substrates.
- Each other capacitor goes to a port of the net's own extraction at its node's place, which keeps Magic's name.
  At a via stack, where Magic gives no conductor, it takes the conductor whose resistance from the root agrees
  with Magic's own resistors.
- A capacitor may move at most 1 Ohm of wire: its resistance from the root in the new wires may differ from that
  along Magic's resistors by at most 1 Ohm. On the core the largest difference is 0.6 Ohm, on the emitter nets
  of Q1, whose root is the whole emitter port here and one emitter's centre in Magic. A capacitor on one of
  Magic's device terminal nodes (`NET__label0xt1`) goes to that terminal's port, or, for a bulk terminal, to
  its place, and is not measured so, since Magic hangs those nodes 6 to 41 Ohm off its wires.
- Identical devices on an HBT net (mirror fingers, dummies) are paired by the places that Magic gives their
  terminals, the least sum of distances from the places to the contacts that they are given. A pairing stands
  only where it cannot be mistaken:
  - each place lies at least 0.25 um nearer the contacts it is given than those of any other terminal of its
    role on its net in the group: another finger's, or the other drain or source of its own finger;
  - and it lies on its device or within 0.5 um of it: its channel and diffusions, resistor body and heads, MIM
    plate, or its own contacts;
  - where Magic gives several terminals one node (a dummy's drains and sources, the gate of both fingers of a
    sink), the place is measured from the nearest of their contacts and may lie on any of their devices;
  - a terminal without a place must be the only one of its role on its net on its device.

  Magic puts a place on the device, not always on the contacts. A one-finger `sg13_hv_pmos w=2u l=0.4u` has
  its gate's place at the centre of its channel, 1.305 um from its gate contact (half the 2 um width, then
  0.305 um on to the contact), and 0.714 um nearer it than the gate contact of the next unit. The sinks'
  places lie on their contacts, the gate of both fingers on their one gate contact, and lead by 0.76 um at
  least; a VSS dummy's one node for its tied diffusions lies on the contacts of one of them, 0.75 um from
  those of the other. The rppd ends' places lie on their heads, 0.2 um from the contacts. The stand-in prints,
  for each model, the largest distance of a place from the contacts it is given and the least lead.
- A bulk terminal (MOS bulk, resistor body) goes to its place, or, off the metal, to the nearest metal of its
  net within 5 um: the HV NMOS bulks lie 0.34 um from the tap's Metal1, the rppd bodies 2.4 to 3.9 um from the
  VSS metal over them.

The stand-in fails, and writes nothing, on a missing or unreadable GDS or netlist, an unparsed netlist line,
an HBT terminal without metal, an HBT net of the netlist that the layout lacks, an emitter count that
differs, a device on an HBT net that it cannot place, and a port that the net's metal does not reach. It
also fails on missing or garbled Magic files, a node whose place they do not give, a net whose root they do
not give or give twice, an npn13G2 of Magic's more than 1 um from every drawn one, a capacitor off its net's
metal or more than 1 Ohm from where Magic has it, a device terminal whose place does not make its pairing
certain (above), and a bulk terminal or the root of a whole net more than 5 um from its net's metal or terminals.
A net is matched between the layout and the netlist by colouring both from the port labels out through the
devices.

## Hand analysis

`kimtrimbias.hand` holds the small-signal model of one core half (Q1 follower with RE, Q2 with its cascode Q3, RC, RF, the photodiode, the load and a wiring allowance on each node, which for the follower core is the wiring budget), with device parameters from an ngspice operating point of the kit models. It reports Equations 1 to 3 of "A 63.74 dBOhm Gain 60.84 GHz Bandwidth Power-Efficient Transimpedance Amplifier in 130 nm SiGe BiCMOS Technology", Section 2, beside its own nodal transimpedance, bandwidth, peaking and input-referred noise. `python -m kimtrimbias.hand.report` prints the comparison with ngspice at the static bias point that `tests/test_hand.py` holds to 2 dB (noise) and a factor of 2 (transimpedance).

## Core

The core is a differential Darlington with an emitter-follower output. Each half has Q1 as an emitter follower with
RE1, Q2 with its cascode Q3, RC and RF on the gain node with Cf across RF, and Q4 driving the output against an
HV NMOS sink. HV PMOS units inject a bias current at the cascode emitter. The trim steers part of Q2's collector
current through Q5 into the input, with the base of Q5 set from VCAS by the DAC current through RT. Two replica
halves serve the calibration. They have their own supply and bias ports, which the bias block ties to the core's
while CAL_EN is high and holds at VSS while it is low:

| replica port | core net it follows | drives |
|---|---|---|
| VCCR | VCC | RC, R1C, R4C and the injection sources |
| VCASR | VCAS | the Q3 bases |
| VSTR | VST | the Q5 bases |
| VBNR | VBN | the sink gates |

Every bench of the bare schematic carries the wiring budget of `kimtrimbias/hand/budget.toml` on every half:
capacitance on X, Y, the gain node, the input and the output, and series resistance at Q2's emitters, Q1's
emitter and each end of RF. The drawn core is judged against it node by node. The rows are read with CAL_EN low,
and the calibration figures with it high.

| command | what it does |
|---|---|
| `python -m kimtrimbias.hand.sizing` | sizes the core from the specification (collector drops, RF, DAC range, trimmed figures per corner) |
| `python -m kimtrimbias.hand.trim` | the trim study of three candidates, written to `doc/trim_study.md` |
| `python -m kimtrimbias.hand.units` | the study of the injection and sink units (drain capacitance, current and its spread, match, headroom, noise), paired in the core bench as the core uses them, written to `doc/bias_units.md` |
| `python -m kimtrimbias.hand.characterise --extracted build/annotated/tia_core.spice` | runs `schematics/tia_core.spice` with the budget and the extracted core at every corner, prints each row's worst margin and writes `doc/hand_analysis.md`; `--plain build/extracted/tia_core.spice` adds Magic's netlist without the HBT wire resistance at tt and slow_cold |
| `python -m kimtrimbias.hand.currents --netlist build/annotated/tia_core.spice` | the largest DC current of every device, for the core's straps |
| `python -m kimtrimbias.hand.wiring` | bandwidth and peaking of the schematic with the extracted wiring added on one node pair at a time |

None of them is part of CI. The sizing routine and the trim study take 10 to 30 minutes on four cores, the
characterisation with the extracted core about 13 minutes on six, the currents bench about 5 minutes on
four and the unit study about 37 minutes on three. The extracted netlist is the one `make annotated` writes.
`kimtrimbias.hand.core` holds the sizes (`SIZES`) and the bench, and `schematics/tia_core.spice` must hold
exactly the devices that `SIZES` gives, which a test checks.

## Core layout

`tia_core` is drawn from its schematic, never by hand. `python -m kimtrimbias.generate.core_plan` reads
`schematics/tia_core.spice` with spicelib and writes a plan (`build/cells/tia_core.plan.json`) with every
device, its role, its half and the currents of each role. `kimtrimbias.generate.core_layout` takes each role's
size from the plan, fails if the four halves differ or a role is missing or repeated where the half draws one,
and draws one half cell, `tia_core_half` (`kimtrimbias/generate/core_half.py`), with the kit's PCells:

| part of the half | devices | where |
|---|---|---|
| row 1 | Q5, Q3, Q4 (Nx from the schematic), the sink units, dummies | Q5 over Q1, Q3 and Q4 inward, sinks at the axis |
| row 2 | Q1, the Q2 units, the injection units, one dummy | Q2 between Q1 and the injection units |
| top tier | RF (turned), RC, R4C, R1C, Cf on RF's input head, resistor dummies | over row 1 |
| bottom tier | RE and its dummy | under Q1 and Q2 |
| MOS blocks | `kimtrimbias/layout/mos_row.py`: rows of kit units between shorted dummies | sources on a Metal1 rail under each row, drains on a Metal3 bus over Metal2 landings |
| bypass cell | CB1 and CB4 above the half's ring, on the collector lines | outside the signal cell |

X, Y, the gain node, the input and the output never leave the half. Q2's emitters share one plate from Metal1
to Metal5 under a TopMetal1 VSS strap as tall as the Q2 bars; VCC runs on a TopMetal1 strap along the top.
The top cell places the half four times: P, N mirrored about the axis, and the replica halves RP and RN below,
upside down, so the replica carries the core's own wiring. The build fails when a size does not fit, and
`tests/test_generate.py` checks that a size changed in the schematic reaches the layout.

Wires are sized from `schematics/tia_core.currents.json`, the largest DC current of every device over the
corners, both supply ends, codes 0 and 31 and both CAL_EN states. `python -m kimtrimbias.hand.currents --netlist
build/annotated/tia_core.spice` writes it from the extracted core.

## Layout

```
kimtrimbias/layout/   primitives and drawing helpers
kimtrimbias/generate/ block generators: the core's plan from its schematic and the core's drawing
kimtrimbias/checks/   the two own checks
kimtrimbias/extract/  the HBT wire stand-in and its path report
kimtrimbias/hand/     hand analysis, sizing, trim study and benches of the core
schematics/           hand-written SPICE of the cells
kimtrimbias/ngspice.py  corners from the limits file and the ngspice runner
signoff/              tia.toml, the locked tia.limits.toml and pending
doc/                  design review table, trim study, bias unit study and hand-analysis report
tests/                pytest; cases/ (own inputs), faults/ (patches for signoff's faults)
```
