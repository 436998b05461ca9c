from pathlib import Path

from model.data import ModelError, read_subckt, subckt_ports

CELLS = Path(__file__).resolve().parent.parent / "cells"
CONVEYOR_CELLS = ("ccii", "ccii1")
PORTS = ("VDD", "VSS", "Y", "X", "Z", "IB")


def instances(body):
    """Subcircuit instances of a body: name, nets and the subcircuit, upper case."""
    found = []
    for line in body[1:]:
        words = line.split()
        if not words or words[0][0].upper() != "X" or "=" in words[-1]:
            continue
        found.append((words[0].upper(), [net.upper() for net in words[1:-1]], words[-1].lower()))
    return found


def instance_of(body, subckt):
    matches = [entry for entry in instances(body) if entry[2] == subckt]
    if len(matches) != 1:
        raise ModelError("%s holds %d instances of %s, not one" % (body[0].split()[1], len(matches), subckt))
    return matches[0]


def port_map(body, nets):
    ports = subckt_ports(body)
    if len(ports) != len(nets):
        raise ModelError("%s has %d ports, its instance %d nets" % (body[0].split()[1], len(ports), len(nets)))
    return dict(zip(ports, nets))


def conveyors(cells=CELLS):
    """Each conveyor of the filter by name (ccii1, ccii2, ccii3): its cell and its ports' nets in bandpass."""
    bandpass = read_subckt(Path(cells) / "bandpass.spice", "bandpass")
    gyrator = read_subckt(Path(cells) / "gyrator.spice", "gyrator")
    _, gyrator_nets, _ = instance_of(bandpass, "gyrator")
    outer = port_map(gyrator, gyrator_nets)

    found = {}
    for body, lift in ((gyrator, outer), (bandpass, None)):
        for name, nets, cell in instances(body):
            if cell not in CONVEYOR_CELLS:
                continue
            if len(nets) != len(PORTS):
                raise ModelError("%s has %d nets for the conveyor's %d ports" % (name, len(nets), len(PORTS)))
            if lift is not None:
                inner = [lift.get(net) for net in nets]
                nets = [net if net else "%s.%s" % ("XGYRATOR", original) for net, original in zip(inner, nets)]
            key = name[1:].lower()
            if key in found:
                raise ModelError("two conveyors named %s" % key)
            found[key] = (cell, dict(zip(PORTS, nets)))
    if sorted(found) != ["ccii1", "ccii2", "ccii3"]:
        raise ModelError("the filter's conveyors are %s, not ccii1, ccii2 and ccii3" % ", ".join(sorted(found)))
    return found


def unmuted(cells=CELLS):
    """Nets joined by the mute switches in normal operation: Z3 to OUT."""
    bandpass = read_subckt(Path(cells) / "bandpass.spice", "bandpass")
    mute = read_subckt(Path(cells) / "mute.spice", "mute")
    _, nets, _ = instance_of(bandpass, "mute")
    pins = port_map(mute, nets)
    return {pins["Z"]: pins["OUT"]}


def tank_plates(cells=CELLS):
    """C2's MIM instance lines on the tank node IN of bandpass."""
    bandpass = read_subckt(Path(cells) / "bandpass.spice", "bandpass")
    plates = []
    for line in bandpass[1:]:
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() == "X" and "cap_mim" in words[3].lower() and words[1].upper() == "IN":
            plates.append(line)
    if not plates:
        raise ModelError("no MIM capacitor on IN in bandpass")
    return plates
