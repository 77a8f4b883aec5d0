Design review
=============

The plan of mote-quad was reviewed twice by reading, before any circuit was built, by reviewers
who had only the specification and the plan. Each finding that held for the plan, its severity,
its fix and the test or run that covers it are kept in one table, ``docs/review.md``, which is
updated whenever a run changes a finding's status.
