# gr_integrator layout

## 1 Design

The integrator core is drawn by `layout/gr_integrator.py`, a KLayout script that places the
kit's PCells (nmosHV, pmosHV, cmim, ptap1, ntap1) one at a time and draws every wire as a
rectangle on a metal or via layer. The capacitor array sits on top. Below it four device rows
are stacked, each with its routing channel above it. The block measures 196.9 µm by 284.7 µm.

![gr_integrator layout](../doc/gr_integrator_layout.png)

The picture is drawn from build/gds/gr_integrator.gds by `$PYTHON_EXE doc/layout_image.py`.

The script writes the GDS to the path it is given, which is build/gds/gr_integrator.gds by
default:

    python3 layout/gr_integrator.py build/gds/gr_integrator.gds

It also prints the largest distance from any point of N+ active outside NWell to a substrate
tie, and exits with an error when that distance exceeds the 20 µm of LU.b. The kit's LU.b deck
only asks that some part of each N+ region lie within reach, so the script samples every
region on a 0.25 µm grid. The wide-line spacing rules (Metal1 to Metal5 and TopMetal2) are run
by the sign-off DRC exactly as the specification words them, so the script does not check them
again.

## 2 Floorplan

The regions are listed from top to bottom in the following table.

| region | contents |
|---|---|
| capacitor array | 42 active slots of 18 µm pitch in 6 rows and 7 columns, in a ring of 30 dummy units |
| apron | Metal4 lanes turn to Metal5, and T and VG drop from TopMetal2 to Metal5 at the right edge |
| channel 1, row nsw | NMOS halves of all transmission gates, the reference and group NMOS switches |
| channel 2, row psw | PMOS halves of all transmission gates, XSRP, XSTP and XSGP |
| channel 3, row pota | XMP1, XMPC1, XMPC2 and XMP2 |
| channel 4, row nota | XMT, XMN1, XMNC1, the input pair with its dummies, XMNC2 and XMN2 |

Every device has its source and drain straps on Metal2 and its gate bar on Metal1, and brings
each terminal up to its channel on Metal3. Each net gets one Metal4 track in every channel that
it uses. Nets used in several channels join them on Metal5, either through a riser in the bus
left of the rows or through their entry from the array. The PMOS rows share one NWell.
Every row has its own tie along its lower edge (ptap1 for NMOS, ntap1 of 1 µm height for PMOS),
and the largest N+ distance to a substrate tie is 18.5 µm.

T and VG take the two tracks next to the devices in every channel, followed by a VSS or VDDA
track that spans the whole channel as a shield. The switches that carry T and VG sit right of
every bottom-plate and reference switch. The bottom-plate lanes end in channel 1 and reach
channel 2 through the bus. No drop or riser of T or VG therefore crosses a bottom-plate track,
and no bottom-plate riser crosses a T or VG track. Without the shield track, the C_G track ran
40 µm beside the VG track, with no track between them, and coupled 0.97 fF to it.

The input pair is interdigitated as ABBA, where A is XM1 (gate VCM) and B is XM2 (gate VG). Each
letter is a four-finger unit of 4 × 12 µm at L = 1 µm, and a grounded 12 µm dummy finger of the
same length sits at each end. The two switch rows use fingers of at most 8 µm, at L = 0.45 µm.

## 3 Capacitor array

Every unit is a 15.22 µm cap_cmim of 350 fF, and C_T and C_G are single 5.35 µm plates in unit
slots. The array map is given in the following table, with the top row first. CO is the
integrating capacitor C_O and CR the reference capacitor C_R.

| row | c0 | c1 | c2 | c3 | c4 | c5 | c6 |
|---|---|---|---|---|---|---|---|
| r5 | G5 | G4 | G5 | CO | G5 | G4 | G5 |
| r4 | G4 | G5 | G3 | CO | G3 | G5 | G4 |
| r3 | G5 | G2 | CR | CO | G1 | CG | G5 |
| r2 | G5 | CT | G0 | CO | CR | G2 | G5 |
| r1 | G4 | G5 | G3 | CO | G3 | G5 | G4 |
| r0 | G5 | G4 | G5 | CO | G5 | G4 | G5 |

G2 to G5 and C_R are each point-symmetric about the centre of the array, so each has its centroid
there. G0 and G1 hold one unit each and sit as a mirrored pair beside the centre, as do C_T and
C_G, so the centroid of range 0 (G0 and G1) is also the centre. C_O fills the middle column,
which stands 2 µm further from its neighbours than the normal 18 µm pitch to reduce the
coupling of VG to the units beside it.

Every top plate on T connects through TopVia2 to a 2 µm TopMetal2 strap over its column. A ring
of TopMetal2 over the inner half of the dummy ring joins the six columns. Its top side is split
at the middle column to let VG out. The ring gives the units at the edge of the array part of the
T coupling that their dummy neighbours lack, and the dummy plates below it shield the lanes. Two
legs over the left and right dummy columns mirror each other, and only the right one drops to
Metal5, so the T drop lies far from every lane. The C_O top plates (VG) are joined by TopMetal1
bridges and leave from the top unit through a TopMetal2 line over the top dummy row, outside the
T ring, and down the right edge.

Each bottom plate drops through Via4 to a 1 µm Metal4 lane under its column, with one lane for
each net in that column. The lanes sit 2.5 µm and 5 µm either side of the column centre. Every
row gap holds a 2.4 µm Metal4 shield on VSS, tied to the dummy ring at both ends, and the lanes
pass under it on Metal3. In an open gap, the edges of the T plates coupled about 0.03 fF to each
lane, so a group's share grew with its lane length per unit. The dummy units have both plates on
VSS. Their TopMetal1 plates are bridged around the ring and tied to their Metal5 plates through
TopVia1 outside each MIM on the left and right columns.

The slots of C_T and C_G are filled so that they look like a unit to their neighbours. A Metal5
frame on VSS fills the slot around the small plate to the outline of a unit plate and shields the
lanes below. TopMetal1 bars on T, out to the outline of a unit's top plate, face every neighbour
except G2. The side that faces G2 stays open and the side bars stop 3 µm short of it, while the
bars that face G0 and G1 reach 0.5 µm further. These two values were chosen on the extracted
coupling of each group to T, given in section 4.

## 4 Results

The results of the drawn core are listed in the following table. All come from the extracted
layout except the schematic settling figure. The sign-off run is `signoff run
signoff/guerun_core.toml`, which ended SIGNOFF PASS.

| item | result | run |
|---|---|---|
| DRC, kit deck with its extra rules | 0 violations | sign-off run |
| DRC, kit `run_drc.py --run_mode=deep --no_density` | 0 violations | kit deck run on build/gds/gr_integrator.gds |
| LVS | match | sign-off run |
| planted fault g5_unit_in_g4 | caught by LVS | sign-off run |
| area | 56070 µm² | sign-off run (gr_integrator.area_um2) |
| extracted wiring capacitance, all nets | 2405 fF | sign-off run (gr_integrator.wiring_fF) |
| T, wiring capacitance | 257 fF | build/extracted/gr_integrator.spice |
| VG, wiring capacitance | 148 fF | build/extracted/gr_integrator.spice |
| VOUT, wiring capacitance | 110 fF | build/extracted/gr_integrator.spice |
| core_settling at the slow corner, extracted, comparator load | 282.8 ns (limit 400 ns) | sign-off run within CI8 (clean clone of 709ff6f) |
| integrator_settling at the slow corner, schematic, comparator load | 282.9 ns | `signoff sim signoff/guerun.toml settling --corner slow --schematic`, commit 709ff6f |
| LU.b distance | 18.5 µm | `python3 layout/gr_integrator.py build/gds/gr_integrator.gds` |

The schematic carries no estimated wire loads, because LVS refuses ideal elements, so its
settling figure is the bare circuit.

The wiring capacitance from each bottom-plate net to T and to VG adds to the charge of its group,
so it must be the same for every unit. The following table gives it per unit, summed over the
capacitors of build/extracted/gr_integrator.spice and divided by the units of the group. The
spread to T is 0.025 fF, which is 0.007 % of a unit.

| net | group | units | to T, per unit | to VG, per unit |
|---|---|---|---|---|
| bin0 | G0 | 1 | 1.449 fF | 0.020 fF |
| bin1 | G1 | 1 | 1.449 fF | 0.021 fF |
| bin2 | G2 | 2 | 1.473 fF | 0.000 fF |
| bin3 | G3 | 4 | 1.449 fF | 0.020 fF |
| bin4 | G4 | 8 | 1.470 fF | 0.000 fF |
| bin5 | G5 | 16 | 1.454 fF | 0.005 fF |
| bref | C_R | 2 | 1.448 fF | 0.020 fF |

The earlier layout, with a T strap across the middle of the array, T and VG drops beside the
middle column and open row gaps, read 1.78 to 1.86 fF to T for G0 to G2 and C_R against 1.56 fF
for G5, and up to 0.26 fF to VG for G1.

The gain bench on the extracted core, `signoff sim signoff/guerun.toml gain --corner typical
--samples 30 --seed 1`, reads mean errors from -0.020 % to +0.006 % over ranges 1 to 8, where
the earlier layout read -0.084 % on range 8. The widest mean ± 3 sigma is -0.126 % (range 1).
The switch order in the rows changed with this layout, and with it the order of the mismatch
draws, so the samples of the two runs are not the same draws.

Magic extracts each finger as a transistor of its own, 141 in all. The converter's benches
simulate the netlist that `layout/merge_fingers.py` writes from Magic's, with each set of
parallel fingers as one device of the summed width and junction areas and every wiring
capacitor kept, which holds 62 transistors. Both netlists hold the same wiring capacitors. The
sign-off run simulates Magic's netlist.

The loop deck of the settling bench copies gr_integrator from the netlist that signoff
supplies and moves the gates of the OTA's inverting input to a node of their own, so the loop
gain is measured on the extracted core with every wiring capacitor in place.
