import decks

def write(name, text):
    (decks.HERE / "decks" / (name + ".cir")).write_text(text)

text = decks.save_currents(decks.base())

# VPA RAMP LENGTH
for cycles in (1, 3, 5, 20, 40):
    deck = decks.replace_line(text, "VPA", decks.vpa_pwl([(0, 0), (cycles, 1.2)]))
    write("ramp_%d" % cycles, decks.set_cycles(deck, cycles + 50))

# VPA HELD AT PART OF ITS VALUE
for level in (0.4, 0.6, 0.7, 0.8, 1.0, 1.26, 1.32):
    deck = decks.set_param(text, "vpa", level)
    write("vpa_%g" % level, deck)
