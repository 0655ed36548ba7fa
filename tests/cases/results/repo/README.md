# Test case

Text before the blocks stays as it is, figures such as 1.442 too.

## Results

<!-- begin generated results (doc/results.py) -->
This block is written by `make results` from the next whole CI run.
<!-- end generated results -->

Prose between the blocks.

<!-- begin generated figures (doc/results.py) -->
This block is written by `make results` from the next whole CI run.
<!-- end generated figures -->

## Sign-off

<!-- begin generated signoff (doc/results.py) -->
This block is written by `make results` from the next whole CI run.
<!-- end generated signoff -->

Text after the blocks.
