# Datasheet

Hand-written text.

<!-- table: characteristics -->

## Layout

<!-- table: core -->

## Runs

<!-- table: run -->
