import decks

def write(name, text):
    (decks.HERE / "decks" / (name + ".cir")).write_text(text)

text = decks.base()

# ISOLATION BOX AREA
write("box_x2", decks.set_param(text, "wbox", "32u"))
write("box_half", decks.set_param(text, "wbox", "8u"))

# TIME STEP
write("step_1024", text.replace(".tran {per/256} {60*per} 0 {per/256}", ".tran {per/1024} {60*per} 0 {per/1024}"))

# OFF-DIE TANK AND LOAD TOLERANCE
for value in ("13.3n", "14.7n"):
    write("tank_%s" % value, decks.set_param(text, "ltank", value))
for value in (160, 180, 220, 240):
    write("load_%d" % value, decks.set_param(text, "rload", value))
write("tank_q20", decks.set_param(text, "q", 20))

# GATE EDGES
for value in ("15p", "40p"):
    write("edge_%s" % value, decks.set_param(text, "tr", value))
