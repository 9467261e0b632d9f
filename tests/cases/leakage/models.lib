* Model library with an empty typical section, for decks that need no device models
.lib tt
.endl tt
