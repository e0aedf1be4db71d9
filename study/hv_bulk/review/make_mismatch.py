import itertools

import decks

# rppd 2 um wide: R = 35.1 ohm + 129.2 ohm/um * L at res_typ, heads included
LENGTH_UPPER = {0.95: "3.844u", 1.0: "4.06u", 1.05: "4.277u"}
LENGTH_LOWER = {0.95: "7.350u", 1.0: "7.75u", 1.05: "8.152u"}


def split_sides(text):
    text = text.replace(".param wrw=2u lrw=4.06u lrg=7.75u",
                        ".param wrw=2u lrwp=4.06u lrgp=7.75u lrwn=4.06u lrgn=7.75u")
    text = text.replace(".param cc=1.0p\n.param sidec={sqrt(cc/1.5e-15)*1e-6}",
                        ".param ccp=1.0p ccn=1.0p\n.param sidecp={sqrt(ccp/1.5e-15)*1e-6} sidecn={sqrt(ccn/1.5e-15)*1e-6}")
    for side in "PN":
        lower = side.lower()
        text = text.replace("XRW%s w%s x1%s 0 rppd w={wrw} l={lrw}" % (side, lower, lower),
                            "XRW%s w%s x1%s 0 rppd w={wrw} l={lrw%s}" % (side, lower, lower, lower))
        text = text.replace("XRG%s w%s 0 0 rppd w={wrw} l={lrg}" % (side, lower),
                            "XRG%s w%s 0 0 rppd w={wrw} l={lrg%s}" % (side, lower, lower))
        text = text.replace("XCW%s out%s w%s cap_cmim w={sidec} l={sidec}" % (side, lower, lower),
                            "XCW%s out%s w%s cap_cmim w={sidec%s} l={sidec%s}" % (side, lower, lower, lower, lower))
    return text


def side(text, name, upper, lower, cap):
    text = decks.set_param(text, "lrw" + name, LENGTH_UPPER[upper])
    text = decks.set_param(text, "lrg" + name, LENGTH_LOWER[lower])
    return decks.set_param(text, "cc" + name, "%gp" % cap)


def label(upper, lower, cap):
    return "".join("u" if value > 1 else "d" if value < 1 else "0" for value in (upper, lower, cap))


text = split_sides(decks.base())
assert "{lrw}" not in text and "{sidec}" not in text

# P SIDE ALONE, EVERY DIRECTION
for upper, lower, cap in itertools.product((0.95, 1.05), repeat=3):
    deck = side(text, "p", upper, lower, cap)
    (decks.HERE / "decks" / ("mm_p_%s.cir" % label(upper, lower, cap))).write_text(deck)

# WELL HIGH ON P, WELL LOW ON N, WITH A VCAS OFFSET
for vcas in (1.7, 1.75, 1.8, 1.85, 1.9):
    deck = side(side(text, "p", 0.95, 1.05, 1.05), "n", 1.05, 0.95, 0.95)
    deck = decks.set_param(deck, "vcas", vcas)
    (decks.HERE / "decks" / ("mm_split_vcas%.2f.cir" % vcas)).write_text(deck)
