# cp_prop: source output resistance

With pfet_01v8_lvt sources at L = 0.5 um the up current fell from 381 uA at vp = 0.45 V to 299 uA at 1.35 V (tt), 12% above the down current at vp = vcm. The sources are now L = 1 um and the PMOS reference diode is 8.5 um wide against 8 um for the sources, which centres up and down at 0.9 V. Over the 0.45 to 1.35 V range the up current now moves between 324 and 296 uA at tt.
