# Results

Text ahead of the table.

<!-- table: results -->
| stale | table |
|---|---|
<!-- end of table: written by make datasheet -->

Text after the table.
