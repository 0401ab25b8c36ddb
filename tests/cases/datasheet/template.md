# Channel datasheet

<!-- datasheet: source -->

## Electrical characteristics

<!-- datasheet: electrical -->
