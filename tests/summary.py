import os
import sys
import unittest


# runs a unittest module and prints its summary in the form of tcltest,
# which tests/run.tcl reads
def run(module):
    suite = unittest.defaultTestLoader.loadTestsFromModule(module)
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=2).run(suite)
    failed = result.failures + result.errors + result.unexpectedSuccesses
    for test in failed:
        test = test[0] if isinstance(test, tuple) else test
        print(f"==== {test.id().split('.', 1)[1]} {test.shortDescription() or ''} FAILED")
    count = len(failed)
    skipped = len(result.skipped)
    print(f"{os.path.basename(module.__file__)}:\tTotal\t{result.testsRun}\tPassed\t"
          f"{result.testsRun - count - skipped}\tSkipped\t{skipped}\tFailed\t{count}")
    return 1 if count else 0
