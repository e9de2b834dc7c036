kit = "sky130"

[preamp]
tail_copies = "six"
input_pair = { model = "nfet_01v8_lvt", w = 2.0, l = 0.5, fingers = 4
