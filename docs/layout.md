# Layout flow (issue 6)

Python writes one Magic Tcl script per cell and runs Magic in batch; DRC, LVS and PEX are flows
around Magic, netgen and KLayout. Nothing of the kit is copied: the kit is used where it lies
(`$PDK_ROOT/$PDK`), and the flows check after every Magic run that Magic wrote nothing into the kit.

## Commands

```sh
python -m ibris.layout layout <cell...>   # -> build/layout/<cell>/<cell>.{tcl,mag,gds}, layout.json
python -m ibris.layout drc    <cell...>   # Magic drc(full) + KLayout sky130A_mr.drc -> drc.json
python -m ibris.layout lvs    <cell...>   # Magic extraction vs numeric schematic, netgen -> lvs.json
python -m ibris.layout pex    <cell...>   # Magic RC extraction -> build/pex/<cell>.spice, pex.json
python -m ibris.layout all    <cell...>   # the four in order;  `list` names the known cells
python -m ibris.layout area   <cell...> [--sizes]  # where the area goes (from layout.json 'area'); --sizes:
                                          # the device area the sizes in design/params.spice ask for
make layout | drc | lvs | pex | layout-all [LAYOUT_CELLS="..."] [FORCE=1]     make layout-tests
```

Each flow prints one line per cell and writes a JSON verdict in `build/layout/<cell>/`; exit 0 = all
pass, 1 = a check failed, 2 = an error (missing kit, malformed netlist, unbuildable size, tool crash or
timeout: one line `ibris.layout: error: ...`). Flows are incremental: a cell reruns only when its
generator, schematic, parameter file or the toolkit (`ibris/layout/*.py`) is newer than its verdict
(`--force` / `FORCE=1` reruns). Every tool runs under a timeout with stdin from /dev/null.

## Where things are

| what | where |
|---|---|
| geometry core (cells, rectangles, pins, Tcl writer) | `ibris/layout/geom.py` |
| drawing rules used by the generators | `ibris/layout/rules.py` |
| primitives (transistor rows, CC quad, rings, res_high_po, MIM, pnp, vias, wires, pins, shield) | `ibris/layout/prims.py` |
| routable blocks (transistor groups in rings, resistor arrays, MIMs) | `ibris/layout/blocks.py` |
| grid router on m3/m4 | `ibris/layout/route.py` |
| schematic with `.param` values resolved to numbers | `ibris/layout/resolve.py` |
| flows, tool runner, CLI | `ibris/layout/flows.py`, `tools.py`, `__main__.py` |
| area breakdown (per cell, per block, per lane region) | `ibris/layout/area.py` |
| real cell generators | `layout/<cell>.py` (schematic `design/<cell>/<cell>.spice`, sizes `design/params.spice`) |
| test cells (generator + schematic) | `tests/cases/layout/<cell>.{py,spice}` |
| a PNG of a GDS (a look, not a check) | `klayout -b -r layout/tools/render.py -rd gds=... -rd png=...` |

A generator defines `build(params) -> Cell`; `params` are the resolved `.param` values. The flow numbers
the layout's pins in the order of the schematic's `.subckt` line (a pin missing or extra is an error).

## Conventions

- Units: microns; every coordinate is on the 5 nm grid (`geom.q`). Magic contacts are drawn as contact
  areas (mcon 0.17, via1 0.26, via2 0.28, via3 0.32 um, including Magic's enclosure); Magic cuts them.
- Layers: li1 and m1 inside devices; m2 for a transistor row's tracks and resistor jumpers; m3/m4 for
  routing between blocks (m3 vertical, m4 horizontal preferred); m3 is the MIM bottom plate, m4 its top.
- Transistor rows (`prims.mos_row`): diffusion along x, vertical gates. Each source/drain contact column
  carries an m1 stripe up (drains) or down (sources, bulk) to an m2 **track** of its net that spans the
  whole row; gates of one net are joined by a poly bar above or below the diffusion and picked up by
  m1 risers over the columns that go the other way. At most two gate nets per row. **Terminals: the m2
  tracks**, `Row.tracks[net]` (centre on a grid row when the row is built for the router).
  In blocks (`blocks.mos_block`) the source/drain tracks go **over the diffusion** where they fit: every
  contact column's m1 stripe spans the whole diffusion, each track of a net that is no gate of the row sits
  on a router grid row inside the narrowest island of the row (its via1 pad on the diffusion), a via1 on
  the columns of its net; only the gate tracks (and what does not fit) stay above/below the gate bars. A
  gate is picked up over any column whose stripe does not leave the diffusion on the bar's side. A row
  is then its diffusion, two bars and at most one gate track a side (was one track per net). Off per row
  (`RowSpec(inside=False)`) where a shielded run must find free rows over a block (the CTLE's output
  cluster, the latch's input pair), and for the whole CTLE (`layout/ctle_r2r.py: INSIDE`): its denser
  blocks left the router too little m3/m4 beside the 11 MIMs (four floorplans unroutable; with a
  120 um strip and 2.1 um gaps it routes at 118.0 x 160.1 um = 18886 um2, only 3 % below today's).
- Fingers: `blocks.split` cuts a device into units of equal fingers (finger width snapped down so the
  total W stays within netgen's 1 %); `blocks.abba` makes the 2-D common centroid (ABBA over BAAB).
- Dummies: separate islands at each row end, same L and finger width, every terminal on the row's bulk
  net. netgen ignores such all-shorted devices: the LVS setup is the kit's `sky130A_setup.tcl` plus
  `ignore shorted` for nfet_01v8, pfet_01v8 and res_high_po (written to `build/layout/<cell>/lvs_setup.tcl`);
  nothing else is changed, and a device shorted by a fault still fails (the schematic has it).
- Rings: p+ tap strip (0.17 um, contacts, li, m1) around NMOS groups and resistor arrays; n+ tap in an
  n-well around PMOS groups (the well encloses the ring by 0.18 um). Tall groups get a tap strip between
  rows (latch-up rule LU.2/LU.3: every diffusion within 15 um of a tap). Bulk tracks are tied to the ring.
- res_high_po: vertical strips (0p35 on a 0.7 um pitch, 0p69 1.4, 1p41 2.1), 2.16 um contact heads.
  **Magic extracts L = drawn body + 0.16 um**; the body must be >= 0.35 um, so L >= 0.51 um. Chains are
  joined head to head; interleaved pairs (ABBA) use m2 jumpers on separate lanes. Dummies at the array
  ends have both heads on the ring. Series segments merge in netgen (`l add`), parallel ones too.
- MIM (cap_mim_m3_1, 2..30 um): m3 plate 0.2 um around the capm, m4 top over the contact. Other m3 keeps
  1.34 um from the capm. In cells, MIMs sit over transistor or resistor blocks (those use m3/m4 only for
  through-routing) and reach the router by 0.3 um tabs.
- pnp_05v5: the kit's fixed cells (`sky130_fd_pr__rf_pnp_05v5_W0p68L0p68`, `..._W3p40L3p40`) instanced
  by reference through `magic::gencell`; emitter on the cell's m1, base/collector picked up by an mcon on
  their li rings. The collector is the substrate. Keep 1 um between a pnp and a p-tap ring (psdm.1).
- Pins: a label with port attributes on a rectangle at the cell boundary; names are the schematic's
  ports. Supplies `vdd`/`vss` are `port use power/ground`.
- Shield: `prims.shielded_wire` (grounded lines either side on the same layer and a grounded plate
  above); in ctle_r2r the outputs leave on m3 between grounded m3 rows under a grounded m4 plate.

## Router (`ibris/layout/route.py`)

A 0.7 um grid over the whole cell, layers m3 and m4, wires 0.30 um (0.40 um apart: legal by
construction), via2 pads 0.34, via3 pads 0.38 um. Blocks align their terminals to the grid: m2 tracks
(any column along them), resistor heads and ring points (a via1+via2 stack where used), MIM tabs, pins.
Obstacles (MIM plates + 1.34 um, the shield run) close their neighbourhood to other nets; a wide plate
keeps 0.4 um (met4.5b). A* per connection from the net's growing tree; terminals keep one candidate
for themselves and make their others expensive for other nets; on failure the failed net goes first
and all is routed again. Pads and wire ends are shaped so a net never makes a notch with itself.

## DRC, LVS, PEX

- DRC: `drc style drc(full)`, `drc check`, and the count is the number of distinct error boxes of
  `drc listall why` (`drc list count total` counts tiles); the rule names go into `drc.json`. KLayout:
  `sky130A_mr.drc` with feol, beol and offgrid on; the count is the number of items in the lyrdb. Both
  must be 0. Density/fill are not checked on a cell.
- LVS: `extract do local` (the .ext files stay in the build folder, also for kit cells), `extract all`,
  `ext2spice lvs`; the schematic is the cell's subckt with every `{expr}` evaluated from the `.param`
  lines. netgen `-json`; the verdict comes from the JSON through `ibris.netlist.judge_netgen` (devices,
  nets, badnets, badelements, pins), plus any property entry at all (both sides are numbers here) and the
  port names of the extracted subckt.
- PEX: its own Magic process on a copy of the .mag: flatten, `extract do resistance`, `extract all`,
  `ext2spice lvs`, then `cthresh 0.01`/`rthresh 1`, `extresist all`, `ext2spice extresist on`. A crash is
  a failure. The subckt is renamed to the cell and its ports put in the schematic's order, so a bench can
  `.include build/pex/<cell>.spice` instead of the schematic netlist (checked: the cc pair and ctle_r2r
  extracted netlists run an op point in ngspice with the kit's combined library).

## Layout check (`python -m ibris.layout check`, `make layout-check`)

Reads the drawn `.mag` (geometry only): every nfet gate must be enclosed by p+ tap and every pfet gate
by n+ tap (flood fill on a 0.1 um raster from the gate cannot reach the cell edge), and every output a
generator lists in `SHIELDED` must leave on a wire with same-layer metal on both sides (<= 0.5 um away,
>= 90 % of its length) and metal of the layer above over >= 90 % of it.

## ctle_r2r (`layout/ctle_r2r.py`)

Reads every device (nets, W, L, nf, resistor L, MIM W/L) from the schematic with `design/params.spice`
resolved, so a re-sizing moves the layout; only the grouping is written in the generator:

| block | devices | matching |
|---|---|---|
| `nin` | MN1/MN2 | 2-D common centroid (ABBA/BAAB), split sources, dummies |
| `quad` (`pin0..3`) | MP1/MP2 (bulk = own source) | four wells, A B / B A, each in its own n-well ring on its source |
| `nmir` | MNB1/2, MTN1/2 (ABBA/BAAB), MB0, MB1, MB5, MC0: all L=lb on ibias | dummies, one gate bar |
| `pbig` | MPT1/MPT2 | ABBA/BAAB, dummies |
| `pmir` | MTP1/2 (ABBA/BAAB), MB2, MB3, MC3/MC4 (ABBA), MB6 | dummies |
| `nsw`, `psw` | switches, cascodes MNC/MPC, decode inverters, CMFB pair MC1/MC2 (ABBA), MB4 | dummies |
| `r1p41` | RIN/RUP/RIP/RDN pairs, each pair interleaved ABBA | dummies at the array ends |
| `r0p35` | RBN/RBP bleeds, RR divider, RL load, pairs interleaved | dummies |
| `r0p69` | RS/RX/RY pairs | dummies |
| MIMs | all 11, over the blocks above (m3/m4 free there) | tabs to the router |

Blocks are packed (skyline, fixed seed), the nets routed on m3/m4, `outp`/`outn` leave at the right edge
in a shielded m3 run (ground rows either side, ground m4 plate over all five rows). A size that cannot be
drawn is refused with a one-line error naming the devices (res_high_po below 0.51 um);
`IBRIS_LAYOUT_PREVIEW=1` draws such resistors at the minimum so the rest can be checked (LVS then flags
exactly those L).

Figures of the built cells (size, DRC, LVS) are not written here, where they would go stale: the flows
write them to `build/layout/<cell>/{layout,drc,lvs,pex}.json` and `python -m ibris.layout area <cell>`
prints where a cell's area goes.

## Tests (`tests/test_layout.py`, `tests/test_layout_ctle.py`; `make layout-tests`, about 75 s)

Test cells (`tests/cases/layout/`): `cc_nfet_pair` (common-centroid nfet pair, dummies, p-tap ring),
`pmirror` (pfet mirror in an n-well ring), `res_div` (res_high_po 0p69 series, 1p41, 0p35 parallel,
dummies), `mim_pair`, `pnp_pair` (W0p68L0p68 and W3p40L3p40). Each is DRC 0 in both decks, LVS clean,
passes the layout check and extracts. Planted faults on copies: an m3 bar shorting d1 to d2 (LVS
fails), a removed via2 opening d1 (LVS fails), an m2 track widened to 0.11 um from its neighbour
(Magic met2.2 and KLayout m2.2 fail, LVS still passes), a removed ring side (layout check fails); on
ctle_r2r: outp shorted to outn (LVS fails), the shield plate removed (layout check fails). Also:
resolver, malformed netlist, missing kit, unknown cell, a crashing Magic (one-line errors).

## Measured wall times (this machine, one process each, `--force`)

| cell | layout | drc (Magic + KLayout) | lvs | pex |
|---|---|---|---|---|
| cc_nfet_pair | 0.6 s | 7.0 s (1.2 + 5.6) | 0.6 s | 0.7 s |
| pmirror | 0.9 s | 8.0 s (1.5 + 6.4) | 0.8 s | 0.8 s |
| res_div | 0.7 s | 7.7 s (1.5 + 6.0) | 0.9 s | 0.8 s |
| mim_pair | 0.7 s | 7.6 s (1.6 + 5.9) | 0.9 s | 0.7 s |
| pnp_pair | 0.7 s | 8.7 s (1.7 + 6.8) | 0.9 s | 0.8 s |
| ctle_r2r (preview) | 13.3 s (routing ~10 s) | 16.3 s (2.3 + 13.6) | 2.1 s | 2.4 s |

KLayout's deck costs ~5 s of start-up per cell; the layout check takes < 1 s.

## Area (`python -m ibris.layout area`, layout.json `area`)

The layout flow writes a breakdown of the drawn cell into `layout.json` (`area`), measured on the
geometry (`ibris/layout/area.py`): per block (transistor group, resistor array, pnp array) its box, the
device area inside it (diffusion incl. contact columns, res_high_po body + heads, the pnp cells), the
dummies' share, the ring band (tap + n-well enclosure) and the rest inside the ring (m2 tracks, gate
bars, spacing); per MIM its capm and whether it sits over a block; outside the blocks, on the router's
0.7 um grid, channels (cells holding m3/m4) and empty space. For the lane: each placed cell's region
with the same breakdown, the separation rings, the lane's channels and empty space.
`python -m ibris.layout area ctle_r2r latch_gain cml2cmos dcc_cp bias_cgm rx_lane --sizes` prints it,
with the device area the sizes ask for (mos W*L, res_high_po W*L, MIM W*L) and the largest devices.

The lane floorplan (`layout/rx_lane.py`) keeps the CTLE at the left edge and the latch on the CTLE's
output run (the latch's input run lies near its top in the lane, so the latch hangs below the bus, not
above the CTLE), the converter beside the latch; then it places the bias, the DCC (each in its separation
ring) and the lane's spare nfet one after the other at the candidate corner (right of / above a placed
cell, at the bottom) that keeps the lane's box smallest, for both orders and a few lifts of the top
cells, never above the latch (the trim code goes straight up). The cells' shapes are set where they are
packed: `bias_cgm` in a 110 um strip (`PACK_WIDTH`, 106 x 66 um: it fits under the latch and the
converter), the DCC free (73 x 107 um, beside them at the right); the CTLE's `pbig` splits MPT1/2 into
6 um fingers (rows as wide as the MTP rows above them). The DCC's switch blocks take every fet of the
schematic that is not a current source/follower device, a few a row, so a changed switch set is placed.

**Status (area row, 0.02 mm2): not met.** The measured figure is the one `make sim` takes from the
lane's layout (the `layout_area` bench), and the row stands on the unmet list, `spec/unmet.yaml`, with its
value and the attempts so far; `python -m ibris.layout area rx_lane` prints the breakdown (the cells'
regions, separation rings, the lane's channels and empty space; inside the blocks devices, rings and
tracks/bars/spacing) and, with `--sizes`, the device area the sizes ask for. Where it goes (stop 9): the
CTLE's region is the largest, then the DCC (its loop capacitor XCL standalone), the bias and the latch;
the blocks' tracks, bars and spacing outweigh their devices. Reaching 0.02 mm2 needs smaller devices (the
`--sizes` list: the DCC loop cap, the CTLE's L = 3 um mirrors and tails and its MOS cap, the bias core
outputs, the 1p41 resistors) besides the XCL over blocks and the CTLE's tracks over its diffusion.

Wall time (this machine, one process, the leaf cells cached): `python -m ibris.layout all rx_lane --force`
24 s (layout 3 s, DRC Magic + KLayout, LVS, PEX, check); the five leaf cells `all` from scratch 3 min 24 s
(ctle_r2r layout 66 s of it, its routing).
