"""Structural Verilog of a structure, for logic simulation with the library's models"""

POWER = ("VDD", "VSS")


def netlist(ring):
    """The ring as a module of library cell instances; the models carry no supply pins."""
    ports = [port for port in ring.ports if port not in POWER]
    inputs = [port for port in ports if port != "OUT"]
    nets = sorted({net for instance in ring.instances() for pin, net in instance.pins.items()
                   if pin not in POWER and net not in ports})
    lines = [
        f"// {ring.name} netlist, written by src/gimux/structures/verilog.py from the ring's netlist (make structures)",
        f"module {ring.name} ({', '.join(ports)});",
        *(f"  input {port};" for port in inputs),
        "  output OUT;",
        *(f"  wire {net};" for net in nets),
    ]
    for instance in ring.instances():
        pins = [f".{pin}({net})" for pin, net in instance.pins.items() if pin not in POWER]
        if pins:
            lines.append(f"  {instance.cell} {instance.name} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
