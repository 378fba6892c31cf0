import pytest

import rlc_stand_in
from wesbiq.session import Macro


@pytest.fixture
def stand_in(tmp_path):
    session = rlc_stand_in.open_session(tmp_path)
    yield Macro(session)
    session.close()
