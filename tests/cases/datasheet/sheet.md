# test sheet

text before

<!-- characteristics start -->
stale table
<!-- characteristics end -->

text after
