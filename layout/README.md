# gr_integrator layout

## 1 Design

The integrator core is drawn by `layout/gr_integrator.py`, a KLayout script that places the
kit's PCells (nmosHV, pmosHV, cmim, ptap1, ntap1) one at a time and draws every wire as a
rectangle on a metal or via layer. The capacitor array sits on top. Below it four device rows
are stacked, each with its routing channel above it. The block measures 181.1 µm by 278.2 µm.

![gr_integrator layout](../doc/gr_integrator_layout.png)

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
| apron | Metal4 lanes turn to Metal5, and T and VG drop from TopMetal2 to Metal5 |
| channel 1, row nsw | NMOS halves of all transmission gates, the reference and group NMOS switches |
| channel 2, row psw | PMOS halves of all transmission gates, XSRP, XSTP and XSGP |
| channel 3, row pota | XMP1, XMPC1, XMPC2 and XMP2 |
| channel 4, row nota | XMN1, XMNC1, the input pair with its dummies, XMNC2, XMN2 and XMT |

Every device has its source and drain straps on Metal2 and its gate bar on Metal1, and brings
each terminal up to its channel on Metal3. Each net gets one Metal4 track in every channel that
it uses. Nets used in several channels join them on Metal5, either through a riser in the bus
left of the rows or through their entry from the array. The PMOS rows share one NWell.
Every row has its own tie along its lower edge (ptap1 for NMOS, ntap1 of 1 µm height for PMOS),
and the largest N+ distance to a substrate tie is 13.5 µm.

The input pair is interdigitated as ABBA, where A is XM1 (gate VCM) and B is XM2 (gate VG). Each
letter is a two-finger unit of 2 × 12 µm at L = 0.5 µm, and a grounded 12 µm dummy finger sits at
each end. The two switch rows use fingers of at most 8 µm, at L = 0.45 µm.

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
C_G, so the centroid of range 0 (G0 and G1) is also the centre. C_O fills the middle column.

Every top plate on T connects through TopVia2 to a 4 µm TopMetal2 strap over its column. One
horizontal strap joins the six columns across the middle of the array. Two legs leave the array
over the dummy ring and drop to Metal5 in the gaps beside the middle column, at equal distances
from it, so the T wiring is mirror-symmetric. The drops sit away from the bottom-plate lanes.
With them above the lanes, the units next to the legs saw up to three times the T coupling of
the others. The C_O top plates (VG) are joined by TopMetal1 bridges and leave through a
TopMetal2 stub.

Each bottom plate drops through Via4 to a 1 µm Metal4 lane under its column, with one lane for
each net in that column. The dummy units have both plates on VSS. Their TopMetal1 plates are
bridged around the ring and tied to their Metal5 plates through TopVia1 outside each MIM on the
left and right columns.

## 4 Results

The results of the drawn core are listed in the following table. All come from the extracted
layout except the schematic settling figure. The sign-off run is `signoff run
signoff/guerun_core.toml`, which ended SIGNOFF PASS.

| item | result | run |
|---|---|---|
| DRC, kit deck with its extra rules | 0 violations | sign-off run |
| DRC, kit `run_drc.py --run_mode=deep --no_density` | 0 violations | kit deck run on build/gds/gr_integrator.gds, before the last OTA sizes |
| LVS | match | sign-off run |
| planted fault g5_unit_in_g4 | caught by LVS | sign-off run |
| area | 50384 µm² | sign-off run (gr_integrator.area_um2) |
| extracted wiring capacitance, all nets | 1654 fF | sign-off run (gr_integrator.wiring_fF) |
| T, wiring capacitance | 165 fF | build/extracted/gr_integrator.spice |
| VG, wiring capacitance | 74 fF | build/extracted/gr_integrator.spice |
| VOUT, wiring capacitance | 85 fF | build/extracted/gr_integrator.spice |
| T coupling per unit, G0 to G5 and C_R | 1.56 to 1.86 fF | build/extracted/gr_integrator.spice, before the last OTA sizes |
| core_settling at the slow corner, extracted | 222.0 ns (limit 400 ns) | sign-off run |
| integrator_settling at the slow corner, schematic | 211.4 ns | `signoff sim signoff/guerun.toml settling --corner slow` on the schematic |
| LU.b distance | 13.5 µm | `python3 layout/gr_integrator.py build/gds/gr_integrator.gds` |

The spread in T coupling moves the gain of any range against range 8 by 0.06 % at most. The
schematic carries no estimated wire loads, because LVS refuses ideal elements, so its settling
figure is the bare circuit.

Magic extracts each finger as a transistor of its own, 141 in all. The converter's benches
simulate the netlist that `layout/merge_fingers.py` writes from Magic's, with each set of
parallel fingers as one device of the summed width and junction areas and every wiring
capacitor kept, which holds 62 transistors. The settling bench at slow reads 222.0 ns on both.

The loop-gain half of the settling bench instantiates gr_integrator_ota and gr_integrator_tg,
which the flat extracted core does not define. The bench therefore includes the integrator's
netlist, from which signoff serves those two subcircuits of the schematic beside the extracted
core.
