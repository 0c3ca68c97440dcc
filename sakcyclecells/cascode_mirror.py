"""Wide-swing cascode mirror primitive"""

from .draw import LayoutError, cover, pin, place, terminals, unique_cell
from .matched_pair import matched_pair, pair_devices
from .mosfet import check, finger_row, row_devices
from .route import LINK_PITCH, link_all, widen

# Vertical gap between stacked rows
ROW_GAP = 0.60


def cascode_nets(fingers, source, drain, gate):
    """Return the columns and gates of a cascode device."""
    columns = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return columns, [gate] * fingers


def check_mirror(fingers, ratio, cascode_fingers):
    """Refuse counts that do not make two-finger units."""
    for name, value in (("fingers", fingers), ("ratio", ratio), ("cascode_fingers", cascode_fingers)):
        if not isinstance(value, int) or value < 1:
            raise LayoutError(f"{name} = {value} is below the minimum of 1")
    if fingers % 2:
        raise LayoutError(f"fingers = {fingers} must be even, one drain between two fingers")


def cascode_mirror(layout, name, device="nfet_g5v0d10v5", w=2.0, l=1.0, fingers=2, ratio=1,
                   cascode_w=2.0, cascode_l=0.5, cascode_fingers=2, dummies=1, pattern="interdigitated",
                   rail="s", input_net="iin", output_net="iout", bias="vcas"):
    """Draw a wide-swing cascode mirror: a mirror pair under two stacked cascode devices.

    The mirror pair shares its source on the rail, and its gates are driven from
    the input node at the top of the reference cascode. The cascode gates come
    out on their own bias terminal. The output side has ratio times the fingers
    of the reference side, in the mirror and in the cascode. Every dummy goes to
    the rail, since the cascode sources carry signals.
    """
    check_mirror(fingers, ratio, cascode_fingers)
    check(device, cascode_w, cascode_l, cascode_fingers, dummies, 0.30)
    top = unique_cell(layout, name)

    # Mirror pair with one gate net
    mirror = matched_pair(layout, f"{name}_mirror", device, w, l, fingers, fingers * ratio, dummies, pattern,
                          rail, "xr", "xo", "gm", "gm", dummy_net=rail)
    place(top, mirror)
    mirror_box = mirror.dbbox()

    # Cascode devices stacked above the pair, the input drain a link pitch right of the mirror drain
    columns, gates = cascode_nets(cascode_fingers, "xr", input_net, bias)
    reference = finger_row(layout, f"{name}_cascode_ref", device, cascode_w, cascode_l, columns, gates,
                           dummies, rail)
    columns, gates = cascode_nets(cascode_fingers * ratio, "xo", output_net, bias)
    output = finger_row(layout, f"{name}_cascode_out", device, cascode_w, cascode_l, columns, gates,
                        dummies, rail)
    mirror_pins = terminals(mirror)
    lift = mirror_box.top + ROW_GAP - reference.dbbox().bottom
    reference_pins = terminals(reference)
    shift = mirror_pins["xr"][1].center().x + LINK_PITCH - reference_pins[input_net][1].center().x
    reference_trans = place(top, reference, shift, lift)
    lift = reference_trans.disp.y + reference.dbbox().top + ROW_GAP - output.dbbox().bottom
    shift = mirror_pins["xo"][1].center().x - output.dbbox().center().x
    output_trans = place(top, output, shift, lift)

    # Links from the mirror drains to the cascode sources, the input to the mirror gates, and the bias
    pins_reference = terminals(reference, reference_trans)
    pins_output = terminals(output, output_trans)

    # Widen both bias bars to the mirror's width, since nothing lies beside the stacked rows
    pins_reference[bias] = widen(top, pins_reference[bias], mirror_box.left, mirror_box.right)
    pins_output[bias] = widen(top, pins_output[bias], mirror_box.left, mirror_box.right)
    pairs = [(mirror_pins["gm"], pins_reference[input_net]),
             (mirror_pins["xr"], pins_reference["xr"]),
             (mirror_pins["xo"], pins_output["xo"]),
             (pins_reference[bias], pins_output[bias])]

    # Tie the cascode dummies to the rail of the mirror pair
    if dummies:
        pairs += [(mirror_pins[rail], pins_reference[rail]), (mirror_pins[rail], pins_output[rail])]
    link_all(top, pairs)

    # Terminals
    cover(top, "hvi", 0)
    pin(top, mirror_pins[rail][0], rail, mirror_pins[rail][1])
    pin(top, pins_reference[input_net][0], input_net, pins_reference[input_net][1])
    pin(top, pins_output[output_net][0], output_net, pins_output[output_net][1])
    pin(top, pins_reference[bias][0], bias, pins_reference[bias][1])
    return top


def mirror_devices(prefix, device="nfet_g5v0d10v5", w=2.0, l=1.0, fingers=2, ratio=1, cascode_w=2.0,
                   cascode_l=0.5, cascode_fingers=2, dummies=1, pattern="interdigitated", rail="s",
                   input_net="iin", output_net="iout", bias="vcas", body="b"):
    """List the schematic devices of a wide-swing cascode mirror."""
    check_mirror(fingers, ratio, cascode_fingers)
    found = pair_devices(f"{prefix}_mirror", device, w, l, fingers, fingers * ratio, dummies, pattern,
                         rail, "xr", "xo", input_net, input_net, body, dummy_net=rail)
    columns, gates = cascode_nets(cascode_fingers, "xr", input_net, bias)
    found += row_devices(f"{prefix}_cascode_ref", device, cascode_w, cascode_l, columns, gates, dummies, rail,
                         body, sources=("xr",))
    columns, gates = cascode_nets(cascode_fingers * ratio, "xo", output_net, bias)
    found += row_devices(f"{prefix}_cascode_out", device, cascode_w, cascode_l, columns, gates, dummies, rail,
                         body, sources=("xo",))
    return found
