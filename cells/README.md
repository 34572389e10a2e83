# Cells

Each file holds one analog block as a hand-written ngspice subcircuit on the ASAP7 devices. The levels in `levels/` hold only instances and wires.

## Junction areas

The kit's model cards carry no junction parameters, so BSIM-CMG's default junction capacitances apply (5e-4 F/m² of area and 5e-10 F/m of sidewall, with no temperature coefficient). Every transistor gives its source and drain area and perimeter (`asej adej psej pdej`) from its fin count by one rule:

| Diffusion | Area | Perimeter |
|---|---|---|
| Contacted, at the end of a device or stack | nfin × 27 nm × 34 nm | nfin × 27 nm + 2 × 34 nm |
| Shared between two gates inside a series stack, half to each device | nfin × 27 nm × 17 nm | 34 nm |

The width is the 27 nm fin pitch times the fin count. The length is the 54 nm gate pitch less the 20 nm gate. The edge along the gate is left out of the perimeter. A diffusion counts as shared when its net joins exactly two diffusions of the same device type and no gate, and it is not a port of the cell.

## Wire loads and passives

Every local net carries `{cwire*cfac}` to ground. Every ideal resistor is `R*{rfac}` and every ideal capacitor `C*{cfac}`.
