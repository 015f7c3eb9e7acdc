* Model library for decks whose cells hold no devices
.lib typical
.endl typical
