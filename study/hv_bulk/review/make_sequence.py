import decks

def write(name, text):
    path = decks.HERE / "decks" / (name + ".cir")
    path.write_text(text)
    return path

text = decks.save_currents(decks.base())

# DC START WITHOUT RAMP
deck = decks.replace_line(text, "VPA", "VPA vpa 0 {vpa}")
write("start_dc", deck)

# STOP WITH VPA PRESENT, P SWITCH HELD ON
deck = decks.gated_drive(text, [("p", 40.25, 60.25, 1), ("n", 40.25, 60.25, 0)])
write("stop_hold_p", decks.set_cycles(deck, 100))

# STOP WITH VPA PRESENT, BOTH OFF
deck = decks.gated_drive(text, [("n", 40.25, 60.25, 0), ("p", 40.6, 59.9, 0)])
write("stop_both_off", decks.set_cycles(deck, 100))

# DOCUMENTED ORDER: VPA DOWN, STOP, RESTART, VPA UP
deck = decks.gated_drive(text, [("p", 55.25, 70.25, 1), ("n", 55.25, 70.25, 0)])
deck = decks.replace_line(deck, "VPA", decks.vpa_pwl([(0, 0), (10, 1.2), (40, 1.2), (50, 0), (75, 0), (85, 1.2)]))
write("order_documented", decks.set_cycles(deck, 120))

# DOCUMENTED ORDER WITH BOTH OFF WHILE STOPPED
deck = decks.gated_drive(text, [("n", 55.25, 70.25, 0), ("p", 55.6, 69.9, 0)])
deck = decks.replace_line(deck, "VPA", decks.vpa_pwl([(0, 0), (10, 1.2), (40, 1.2), (50, 0), (75, 0), (85, 1.2)]))
write("order_documented_both_off", decks.set_cycles(deck, 120))
