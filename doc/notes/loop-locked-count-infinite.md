# Lock count refused a missing edge

`locked_cycles` refused any non-finite edge error. The loop bench marks a reference cycle with no divided edge within
half a period as an infinite error, so a run that slipped a cycle stopped the whole bench at ss instead of counting
that cycle as out of lock. An infinite error now counts as outside the window, and only a missing number (NaN)
still fails, with a known-answer test for each.
