.. design_notes.rst - design failures met while designing the channel

Design notes
============

1 Design failures
-----------------

Each failure met while designing is listed below with its cause and the fix taken. The run
that showed it is named in each entry.

1.1 Operating point fell back to a transient
    The first whole-channel operating point (tt, schematic, draft blocks) reported a singular
    matrix at an internal gate node of the PA common-mode amplifier, failed gmin and source
    stepping, and ngspice silently continued with a transient operating point. The coupling
    nodes and the band-pass amplifiers came out near the rails. Every block was then benched
    alone with the rule that its operating point converges without any fallback before it
    joins the channel.
