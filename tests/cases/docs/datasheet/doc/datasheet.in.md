# Datasheet

Hand-written text.

<!-- table: characteristics -->

## Layout

<!-- table: core -->

## Offset

<!-- table: offset -->

## Model

<!-- table: model -->

## Runs

<!-- table: run -->
