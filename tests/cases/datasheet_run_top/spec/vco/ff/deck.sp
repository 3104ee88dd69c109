input deck
