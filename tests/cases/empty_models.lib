* Model library with an empty tt section, for benches whose test cores hold no kit device.
.lib tt
.endl tt
