Comparator thresholds against the input common mode
===================================================

Each StrongARM compared its input pair, at the input common mode, against a
reference pair at the ladder's 0.6 V, and the two pairs' transconductances
differ as soon as their gate voltages do. With the input common mode 50 mV
below VCM the in-stage thresholds were +218 mV and -219 mV at tt and +232 mV
and -233 mV at ss_cold (stage testbench with incm = -0.05, schematic), so
both comparators called the +-0.175 V inputs zero. 50 mV above VCM they were
+94 mV and -94 mV at tt and +78 mV and -78 mV at ss_cold. The redundancy
budget of the architecture allows the comparators 60 mV of the 125 mV in
all, of which offset and aperture take 48 mV.

The front end is now switched-capacitor. Each side of a comparator has ten
20 fF units: eight sample the input and two a reference, VREFM on one side
and VREFP on the other, and for the comparison both sides put their units on
the same references. The threshold is a quarter of VREFP - VREFM, set by the
unit ratio, and the input common mode only moves the common mode of the
StrongARM inputs. The common-mode runs are listed in the decision design
runs.
