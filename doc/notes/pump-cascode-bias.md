# Charge pump cascode bias had a zero-current state

The first cut took the NMOS cascode gate voltage from a diode fed by a copy of the up mirror, and the up mirror itself through that same cascode. At ss_hot the operating point came up with every branch off (the cascode gate near 0 V and the ibias pin pulled far above the rail by the ideal bench source), so both pump currents were zero and the mismatch read 200%. The bias loop had a stable state at zero current, and the solver found it first.

We replaced it with resistor-offset low-voltage cascodes. The input current itself drops I·R across a res_high_po between the cascode gate and the mirror gate, about 0.3 V on the NMOS side at 20 µA and 0.15 V on the PMOS side at 60 µA. Nothing in the pump is self-biased now, so there is no state to start from, and the cascode gates follow the mirror gates over corners.

The PMOS side's resistor offset was later replaced by a diode at the cascodes' own length and density, because it left the up cascode without headroom at ff, 125 °C and 1.71 V (doc/notes/pump-up-headroom.md).
