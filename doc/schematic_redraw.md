# Leaf schematics

The leaf cells in `xschem/` are drawn as circuits that can be read at a glance. Up to commit f7693cb they were grids of device symbols whose pins carried only net labels, so the topology could not be seen in xschem. The redrawn leaves follow a few conventions:

- avdd or dvdd is at the top and avss or dvss at the bottom, inputs enter on the left and outputs leave on the right.
- Signal, mirror and series connections are wires. Labels are used for supplies, bias lines, `clk`, `en`, `en_b` and the feedback runs in `drivers` from each delay chain to the NOR of the other channel.
- Internal nodes carry a wire label, so that every net keeps its name in the netlist.
- The reason for each size is written beside its device, and the group notes of the former cell descriptions sit next to their groups.

Each leaf keeps its instance names, models, W, L, nf, junction geometry, nets, port directions and port order. The devices also keep their order in the file, because the mismatch draws of a sample follow the order of the devices in the netlist. The netlists written by `make netlist` are therefore identical to the netlist of commit f7693cb apart from the `sch_path` comment line.

## Check

Each leaf was compared with netgen against the netlist of commit f7693cb, held in `old/` after `make netlist` in a checkout of that commit:

```
make netlist
netgen -batch lvs "build/netlist/NAME.spice NAME" "old/NAME.spice NAME" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl NAME.out
```

A unique match means the same devices on the same nets, and netgen reports any difference in W or L as a property error. It does not compare nf or the junction geometry, so the device lines of both netlists were also compared as text after sorting. They are identical.

| Leaf | Devices | Nets | netgen result |
|---|---|---|---|
| tgate | 2 | 6 | Circuits match uniquely, no property errors |
| tgate_small | 2 | 6 | Circuits match uniquely, no property errors |
| mux | 4 | 9 | Circuits match uniquely, no property errors |
| ota1 | 11 | 15 | Circuits match uniquely, no property errors |
| ota2 | 11 | 15 | Circuits match uniquely, no property errors |
| bias | 32 | 22 | Circuits match uniquely, no property errors |
| latch | 28 | 18 | Circuits match uniquely, no property errors |
| drivers | 64 | 39 | Circuits match uniquely, no property errors |
| caps1 | 25 | 4 | Circuits match uniquely; the new pin avss has no counterpart, as intended |
| caps2 | 25 | 4 | Circuits match uniquely; the new pin avss has no counterpart, as intended |

Devices and nets are counted in the netlist, and the nets include the ports. The two capacitor arrays are regular, so `xschem/caps.py` types out `caps1.sch` and `caps2.sch`, as their schematics say. They gained one pin, `avss`, which connects no device in the schematic. In the layout it is the substrate-tap ring under the arrays, so the bottom-plate capacitance to substrate lands on a net that the schematic has. netgen reports it as a pin with no match in the old netlist and matches every device and every other net. netgen merges the series resistors R1 and R2 of `bias` before it compares, so its summary shows 31 devices and 21 nets for that leaf.

The comparison above was made when the leaves were redrawn. AMP1's cascodes were resized afterwards, so `ota1` no longer equals that netlist (see the note on AMP1's gain at the crossings in `doc/failures`).
