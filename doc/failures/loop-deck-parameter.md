# Loop bench: vi offset not seen by signoff

The first sweep of vi_offset was refused by signoff (the deck never uses {vi_offset}) because the parameter only appeared inside a spaced expression after an equals sign, which signoff's scan reads up to the first space. The deck now defines vi_start={vi_lock+vi_offset} without spaces and uses it in the .ic line.
