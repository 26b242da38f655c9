# Divider: charge sharing in the TSPC first stage

In the first cut the clock pfet sat at the top of each first-stage pull-up, next to vdd. At tt and 1 GHz cell 1 never swallowed. After a count0 edge its count_last and swallow inputs fell while count0 was still high, which turned on the pfets below the clock pfet. The charged stack nodes between the clock pfet and the inputs then shared their charge with the first-stage node, which rose to about 1 V with both its pull-up and pull-down off. The second stage read it as high and the cell counted two instead of three.

We moved the clock pfet to the bottom of every first-stage pull-up, next to the stage output, in all three divider leaves. The charged stack nodes are then cut off from the output while the clock is high. All moduli now count right at tt, ss and ff.
