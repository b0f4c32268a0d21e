import pytest

from layout import generate


@pytest.mark.parametrize("words, says", [
    ([], "name at least one cell"),
    (["cssal_buf_1"], "give --gds, --lef or both"),
    (["--site"], "--site needs --lef"),
    (["cssal_nand9_1", "--gds", "out"], "unknown cell cssal_nand9_1"),
])
def test_call_that_writes_nothing_fails(words, says, capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        generate.main(words)
    assert stop.value.code == 2
    assert says in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_file_in_place_of_a_folder_fails_in_one_line(capsys, tmp_path):
    target = tmp_path / "taken"
    target.write_text("")
    with pytest.raises(SystemExit) as stop:
        generate.main(["cssal_buf_1", "--gds", str(target)])
    assert stop.value.code == 2
    error = capsys.readouterr().err
    assert "is a file, not a folder" in error and "Traceback" not in error
