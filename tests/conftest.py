"""pytest set-up: the assertions of tests/damage.py (checks shared by the blocks' layout tests) are rewritten
as in a test module, so a failing one shows its values."""

import pytest

pytest.register_assert_rewrite("damage")
