import os

import pytest


@pytest.fixture(scope="session")
def jobs():
    # counted as the Makefile counts JOBS, because nproc follows OMP_NUM_THREADS, which sign-off sets to 1
    return len(os.sched_getaffinity(0))
