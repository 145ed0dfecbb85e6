Slow decision from body effect in the cross-coupled PMOS
========================================================

The first comparator took 3.4 ns to decide 1 mV at tt. Its cross-coupled pfet_01v8_lvt pair had the
body on VDDA while the sources (p and q) start at ground, so the source-to-body voltage rose to about
1.2 V during integration and pushed abs(VTH) well above 0.6 V. X and Y did not move until p and q
had risen most of the way to VDD.

The fix puts each cross-coupled PMOS and each input device in its own n-well, with the body on its
source (p, q and tail), and makes the cross-coupled NMOS nfet_01v8_lvt. Together with the tail
changes below this brought the decision to 2.04 ns at ss_cold and 2.15 ns at ss_hot with every trim
unit on (decision bench, schematic).
