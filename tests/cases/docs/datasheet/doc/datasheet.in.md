# Datasheet

Hand-written text.

<!-- table: characteristics -->

## Layout

<!-- table: core -->

<!-- table: macro -->

<!-- table: areas -->

## Pins

<!-- table: pins -->

## Power-down

<!-- table: modes -->

<!-- table: recovery -->

## Offset

<!-- table: offset -->

## Model

<!-- table: model -->

## Runs

<!-- table: run -->
