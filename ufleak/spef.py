from .pathcase import fixed


def _spef_pin(instance, pin):
    return pin if instance is None else f"{instance}:{pin}"


def spef(netlist, nets, wires):
    """SPEF text of the wires: one pi model a net, R between the driver and its load."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{netlist.top}"', '*DATE ""', '*VENDOR "ufleak"',
             '*PROGRAM "ufleak paths"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", "", "*PORTS"]
    lines += [f"{port} I" for port in netlist.inputs] + [f"{port} O" for port in netlist.outputs]
    for wire in wires:
        driver = _spef_pin(*nets[wire.net]["driver"])
        load_instance, load_pin = nets[wire.net]["loads"][0]
        load = _spef_pin(load_instance, load_pin)
        lines += ["", f"*D_NET {wire.net} {fixed((wire.near + wire.far) * 1e15)}", "*CONN",
                  f"*I {driver} O", f"*P {load} O" if load_instance is None else f"*I {load} I",
                  "*CAP", f"1 {driver} {fixed(wire.near * 1e15)}", f"2 {load} {fixed(wire.far * 1e15)}",
                  "*RES", f"1 {driver} {load} {fixed(wire.resistance)}", "*END"]
    return "\n".join(lines) + "\n"

