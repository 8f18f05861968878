* ------------------------------------------------------------------------------
* cache_load.spice         load of the deck-cache case, first level
* ------------------------------------------------------------------------------
.include cache_cap.spice
rload out 0 100k
