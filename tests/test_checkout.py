# Checkout commit tests

import pytest

from amber_gate import checkout


def test_commit_of_the_checkout():
    short, changed = checkout.commit()
    print(f"commit {short}, changed {changed}")
    assert len(short) >= 7 and isinstance(changed, bool)


def test_folder_outside_git_fails(tmp_path):
    with pytest.raises(checkout.CheckoutError, match="cannot name the commit"):
        checkout.commit(root=tmp_path)
