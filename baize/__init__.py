"""Corner decks and measurements for the baize-clock PLL."""
