# ring bench: the mode-2 pattern phases were one state

The ring bench started the ring from the mode-2 pattern cos(k 4 pi/5 + phi) at phi = 0, 0.4 pi, 0.8 pi, 1.2 pi and 1.6 pi. A step of 2 pi/5 in phi is the same pattern with the taps renumbered (phi + 4 pi/5 moves tap k to tap k + 1), and the five taps are identical, so the five starts were a single start state five times over. The bench now starts from phi = 0, 2 pi/15 and 4 pi/15, which lie inside one such step and are distinct states, at every band and both ends of the window.
