import pytest

from benches import pfd


def write(tmp_path, body):
    path = tmp_path / 'cells.spice'
    path.write_text(body)
    return path


def test_extracted_cell_names_the_flat_node(tmp_path):
    path = write(tmp_path, '.subckt pfdcp ref fb vdd vss\nX1 xpfd_both xpfd_fb_qa xpfd_ref_qa vss nfet\n.ends pfdcp\n')
    assert pfd.and_node(path) == 'xpfdcp.xpfd_both'


def test_schematic_cell_names_the_instance_node(tmp_path):
    path = write(tmp_path, '.subckt pfdcp ref fb vdd vss\nxpfd ref fb up upb dn dnb vdd vss pfd\n.ends pfdcp\n')
    assert pfd.and_node(path) == 'xpfdcp.xpfd.both'


def test_a_both_node_outside_the_cell_is_not_taken(tmp_path):
    path = write(tmp_path, '.subckt other a\nX1 xpfd_both a a a nfet\n.ends\n'
                           '.subckt pfdcp ref fb vdd vss\nxpfd ref fb up upb dn dnb vdd vss pfd\n.ends pfdcp\n')
    assert pfd.and_node(path) == 'xpfdcp.xpfd.both'


@pytest.mark.parametrize('body', ['', '.subckt pfdcp ref fb vdd vss\nR1 ref fb 1k\n.ends pfdcp\n'])
def test_a_cell_without_the_node_fails(tmp_path, body):
    with pytest.raises(ValueError):
        pfd.and_node(write(tmp_path, body))
