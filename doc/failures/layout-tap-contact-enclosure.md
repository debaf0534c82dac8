# Tap contacts too close to the tap edge

Taps drawn 0.30 um wide, like the S/D regions, failed Magic's licon.7: a tap must overlap its contact by 0.12 um in one direction, and the 0.17 um contact left 0.065 um on each side. Every tap is now 0.41 um wide.
