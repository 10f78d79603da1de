import sys

import klayout.db as db

# layer numbers as in the kit's klayout layer map, /opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)


def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"check_guard_ring: cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"check_guard_ring: {path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def places(devices, dbu):
    centres = sorted((polygon.bbox().center().to_dtype(dbu) for polygon in devices.each()), key=lambda c: (c.x, c.y))
    return [f"({centre.x:.3f}, {centre.y:.3f}) um" for centre in centres]


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: check_guard_ring.py LAYOUT.gds")
    path = arguments[0]
    layout, top = read_top(path)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    diff, tap, poly, nwell, nsdm, psdm = map(region, (DIFF, TAP, POLY, NWELL, NSDM, PSDM))

    # a device is one island of diffusion crossed by poly
    devices = diff.merged().interacting(diff & poly)
    if devices.is_empty():
        sys.exit(f"check_guard_ring: {path} has no transistor, no diffusion crossed by poly in {top.name}")

    nmos = devices.inside(nsdm).outside(nwell)
    pmos = devices.inside(psdm).inside(nwell)
    unknown = devices.not_in(nmos).not_in(pmos)

    # rings
    substrate_holes = ((tap & psdm) - nwell).merged().holes()
    unringed_pmos = db.Region()
    for polygon in nwell.merged().each():
        # take the ring from the device's own well, since a ring in another well does not tap it
        well = db.Region(polygon)
        well_holes = (tap & nsdm & well).merged().holes()
        unringed_pmos += pmos.inside(well).not_inside(well_holes)

    lines = [f"nmos at {place} is outside every closed ring of p+ substrate tap"
             for place in places(nmos.not_inside(substrate_holes), layout.dbu)]
    lines += [f"pmos at {place} is outside every closed ring of n+ tap in its own well"
              for place in places(unringed_pmos, layout.dbu)]
    lines += [f"device at {place} is neither nmos nor pmos, so no ring can pass it"
              for place in places(unknown, layout.dbu)]

    for line in lines:
        print(line)
    if lines:
        sys.exit(f"check_guard_ring: {len(lines)} of {devices.count()} devices in {top.name} lack a guard ring")
    print(f"check_guard_ring: every device of {top.name} ({devices.count()}) lies inside a closed ring of its own tap")


if __name__ == "__main__":
    main(sys.argv[1:])
