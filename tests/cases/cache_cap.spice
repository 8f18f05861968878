* ------------------------------------------------------------------------------
* cache_cap.spice          load of the deck-cache case, second level
* ------------------------------------------------------------------------------
c1 out 0 10f
