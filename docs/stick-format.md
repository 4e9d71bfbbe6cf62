# The stick format

A stick file (`cells/<cell>/<cell>.stick`) says *where* each transistor and
each Metal1 strap goes; the cell's netlist (`cells/<cell>/netlist.py`) says
*what* the transistors are, how wide and how long. `mcs.layout` draws the two together
with klayout.db at the netlist's sizes, so a resized cell is redrawn, never
edited by hand. Before drawing, `mcs.stick.check` proves that the stick's
transistors are exactly the netlist's (type, gate, source/drain nets, count)
and that the drawn metal joins each net into one piece without shorts; any
difference stops with `file:line: message`.

## The row the generator draws into

```
 y 3.78  ══════ VDD rail (Metal1 0.44, n+ tie under it, contacted every site) ══════
 y 3.30  ┬ p diffusion grows down from here (pSD.i 0.30 inside the pSD)
         │   p transistors, width from the netlist
         ┴
   tracks  ── T1 ──  Metal1 routing tracks, y given by the stick
           ── T2 ──  gate contacts sit on tracks, Cnt.e 0.14 clear of diffusion
           ── ... ─
         ┬
         │   n transistors, width from the netlist
 y 0.48  ┴ n diffusion grows up from here (pSD.j 0.30 from the tie's pSD)
 y 0     ══════ VSS rail (Metal1 0.44, p+ tie under it) ════════════════════════════
```

NWell (y 1.75 to 4.17) and pSD follow the kit's cells so our cells abut theirs.
Columns alternate: even columns are diffusion *slots* (contacts), odd columns
are *gates*, 0.255 um apart (a contacted slot is 0.16 + 2 x Cnt.f 0.11 wide).
A gate longer than Gat.a 0.13 um (a netlist device that names a length
parameter) widens its column by the difference, so every slot keeps its
width between the gate edges; lengths are on a 0.01 um grid, so both gate
edges stay on the 5 nm grid.
The cell is as many 0.48 um sites as the columns need, content centred.
Rule values come from the kit's deck file, once, in `mcs/rules.py`.

## Statements (one per line, `#` starts a comment)

| statement | meaning |
|---|---|
| `cell NAME` | the cell; must match the folder |
| `sites N` | fixed width in sites (default: as few as the columns need) |
| `ties yes\|no` | contacts on the tie strips under the rails |
| `track NAME Y` | a Metal1 track at y = Y um |
| `p: tok tok ...` / `n: ...` | a diffusion row, one token per column from column 0 |
| `gate COL TRACK [DX] [p\|n]` | a poly contact on gate column COL at TRACK, moved DX um sideways; `p`/`n` picks the poly piece of a split column |
| `strap COL p\|n TRACK` | Metal1 from the contacts of slot COL in that row to TRACK |
| `wire NET TRACK C0 C1` | Metal1 on TRACK from column C0 to C1 |
| `pin NET TRACK C0 C1 [land C]` | a wire that is also the net's pin; the pin is the net's whole Metal1 shape. The generator widens it at one place to hold a Via1 (the tech LEF's 0.29 x 0.21 enclosure) for the router: at column C (default the middle), else the nearest column along the pin where it keeps M1.b to other metal and makes no notch (`via_landing` in build/<cell>/<cell>.json) |
| `pin NET column C` | the whole vertical Metal1 of column C is the pin |
| `via NET COL TA TB` | a Metal2 jumper on column COL between tracks TA and TB: Via1 on a Metal1 landing (0.29 x 0.21) on each track's NET wire; Metal2 0.20 wide, lengthened to M2.d |
| `record KEY VALUE` | the sizing loop's record (issue 3); not used for drawing |

Row tokens: at an even column a net name is a contacted slot, `(net)` an
uncontacted one (the shared node of a series stack), `.` no diffusion; at an
odd column a device name from the netlist, or `.`. A run of tokens without
`.` is one diffusion strip; two strips side by side are two columns apart.
Supply slots (`VDD` in the p row, `VSS` in the n row) are strapped to their
rail by themselves, with their contacts packed against the rail so the
channel stays free.

The generator derives everything else: each gate's diffusion at its own
width (a narrower neighbour's diffusion stops Gat.d short of the wider gate's
poly), contacts as many as fit, poly from endcap to endcap and on to its
contacts (a column whose p and n gates carry different nets is split; where
one poly joins two gates of different length, each is drawn at its own length
over its channel and endcaps, the join at the shorter), the
rails, ties, NWell, pSD and prBoundary.

At the netlist's sizes it refuses, naming the stick line: a width that does
not fit its row or is narrower than a contacted diffusion, a length below
Gat.a or off its 0.01 um grid, a gate contact
closer than Cnt.e to diffusion, split poly closer than Gat.b, and drawn
Metal1 closer than M1.b (the statement nearest the break is named: contact
columns grow with the widths). It does not check poly pads of neighbouring
columns against Gat.b nor metal that overlaps another net's; the kit's DRC
and LVS do, in `make verify` and on every candidate of the sizing loop.

## Annotated example: the TSPC flip-flop (`cells/mcs_dfftspc_1`)

```
track T1 2.60          # five tracks, pitch 0.39 = pad half height 0.13 + M1.b 0.18 + wire half 0.08
...
track T5 1.04
#    0   1   2   3   4   5   6   7   8   9  10  11  12  13  14  15  16
p:   X   MP2 (a) MP1 VDD MP3 Y   .   .   .   .   .   QB  MP4 VDD MP5 Q
n:   .   .   X   MN1 VSS MN3 (b) MN2 Y   .   QB  MN4 (c) MN5 VSS MN6 Q
```

- `X MP2 (a) MP1 VDD`: the stage-1 p stack, VDD to X through MP1 (gate D)
  and MP2 (gate CLK) with the shared node `a` left uncontacted.
- Column 3 carries MP1 over MN1, both gated by D: one poly line.
- Columns 7 to 11 on the p side are empty: the p strip ends at Y (column 6)
  and starts again at QB (column 12).
- Column 16 is Q in both rows; `strap 16 n T1` and `strap 16 p T1` join them
  and `pin Q column 16` makes that strap the output pin.

```
gate 1  T3 +0.10       # CLK contact pushed 0.10 um right: the X strap of column 0 passes beside it
gate 13 T2 -0.10       # Y has two contacts on its gate poly: the poly carries Y
gate 13 T4 -0.10       #   across the CLK track (T3), which metal alone cannot cross
wire CLK T3 1 11
wire Y   T2 6 13       # Y from MP3's drain (strap 6 p T2) to its gate
wire Y   T4 8 13       # Y from MN2's drain (strap 8 n T4) to the same gate
pin D T1 2 4           # the D contact's wire is its pin
```

Metal1 routing must be planar: a strap from the p row crosses every
track above the track it ends on, a strap from the n row every track below.
Where two nets must cross, one of them goes through its own gate poly (two
contacts on one gate column), as Y and QB do here, or through a `via`
jumper on Metal2 (vertical, as the kit's LEF routes Metal2). Jumpers are
checked like wires: each end must land on a wire of its net, and two
jumpers closer than two columns may not share height (M2.b). Keep them few:
Metal2 inside a cell is an obstruction to the router above it. Contacts next to a strap
that passes them are moved sideways by up to 0.10 um; the kit's DRC is the
final judge (`make verify CELL=...`).

## Errors

Every statement is checked as it is read (unknown statements, non-numbers,
unknown tracks, gates without diffusion on both sides) and then against the
netlist (device missing, drawn twice, wrong type, wrong source/drain nets,
supply in the wrong row, a contact or strap that touches no wire, two nets
on one track segment, a net drawn in unconnected pieces, a port without a
pin). Widths that do not fit the stick (a gate contact closer than Cnt.e to
the diffusion, a device too wide for its row) stop the build with the line
of the offending statement. Nothing in `build/` is replaced until the whole
cell has been checked and drawn.
