"""The driver laid out whole: the inverter stages left to right between shared U-rails, output at the right."""

from shunt_tiles import tech
from shunt_tiles.tiles import inverter, urail

PORTS = ("in", "out", "vdd", "vss")


def place(stages, l, finger_max):
    """x of each stage's drain edge corner, and each stage's width."""
    origins, widths = [], []
    x = 0.0
    for stage in stages:
        width = inverter.width(stage.nf_n, stage.wn, stage.nf_p, stage.wp, l, finger_max)
        origins.append(x)
        widths.append(width)
        x = tech.snap(x + width + inverter.PITCH_GAP)
    return origins, widths


def build(layout, sizing):
    stages, l = sizing.stages, sizing.l
    for stage in stages:
        inverter.check(stage.nf_n, stage.wn, stage.nf_p, stage.wp, l, sizing.finger_max)
    cell = layout.create_cell("driver")
    vss = min(inverter.rails_for(stage.wn, stage.wp)[0] for stage in stages)
    vdd = max(inverter.rails_for(stage.wn, stage.wp)[1] for stage in stages)
    origins, widths = place(stages, l, sizing.finger_max)
    left = -inverter.PITCH_GAP
    right = tech.snap(origins[-1] + widths[-1] + inverter.PITCH_GAP)

    # stages, each output bus running on into the next stage's input spine
    for index, stage in enumerate(stages):
        if index + 1 < len(stages):
            bus_right = origins[index + 1] + inverter.SPINE[1]
        else:
            bus_right = right
        inverter.draw_core(cell, stage.nf_n, stage.wn, stage.nf_p, stage.wp, l, origins[index], vss, vdd, bus_right,
                           sizing.finger_max)

    # U-rails open towards the middle band and the output side
    arms = [origin + inverter.ARM_X for origin in origins]
    urail.draw(cell, "vss", left, right, vss, arms, 0.0, "p")
    urail.draw(cell, "vdd", left, right, vdd, arms, inverter.GAP, "n")
    inverter.draw_wells(cell, left, right, vss, vdd)

    inverter.draw_ports(cell, left, right, vss, vdd)
    return cell
