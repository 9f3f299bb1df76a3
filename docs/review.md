# Design review findings and the runs that show them

The findings R1-R13 of the plan's design review, each with the bench or run that shows it fixed,
its figure and status. A finding not yet shown stands on signoff/pending as review-RN. "CI" means
the figure comes from `signoff run signoff/harvester.toml` (the run recorded in the README's results
table); "block bench" figures come from `signoff sim` of that bench at the corner named.

REVIEW_TABLE
