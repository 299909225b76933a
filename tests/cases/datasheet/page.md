# Datasheet

Text before the table.

<!-- performance begin: placeholder -->
| Row | Status |
|---|---|
<!-- performance end -->

Text after the table.
