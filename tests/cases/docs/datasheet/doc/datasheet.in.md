# Datasheet

Hand-written text.

<!-- table: characteristics -->

## Layout

<!-- table: core -->

<!-- table: macro -->

<!-- table: areas -->

## Pins

<!-- table: pins -->

## Offset

<!-- table: offset -->

## Model

<!-- table: model -->

## Runs

<!-- table: run -->
