# measure/__init__.py - waveform measurements for the channel benches
